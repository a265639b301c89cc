* duty: Capravo duty stage (hand-written, sg13_lv).
* The signal inverter MP1/MN1 on the ring node IN and its matched copy MP2/MN2, whose gates take VDTS,
* drive one node X; the restoring inverter MP3/MN3 gives DCK (in phase with IN). VDTS above the copy's
* trip point pulls X down, so IN must rise less far (and fall less far) to move X: the trip point of IN
* falls and the duty of DCK rises with VDT. IN is meant to be a TG node of the ring (RC edges that scale
* with the period, R6); on a starved-inverter output (fast full-swing edges) the range is far smaller.
* VDTS: VDT squeezed toward mid-rail by kit resistors, RA from VDT, RBT to VDD, RBB to VSS:
*   VDTS = (VDT/RA + VDD/RBT)/(1/RA + 1/RBT + 1/RBB) = 0.62 VDT + 0.17 VDD (RA 60k, RBT 219k, RBB 177k)
* so VDTS spans 0.17 to 0.79 VDD: the copy never pulls X past the point where DCK would stop toggling,
* and VDT = VDD/2 sits 0.02 VDD below mid-rail, which centres the duty at mid-scale (schematic sweep at the five corners).
* EN low: header MPH and footer MNF cut both inverters, the rail legs of the divider are cut by MPD and
* MND (the VDT pin then sees only gates through RA: no DC path), MPX pulls X to VDD, so DCK = VSS; no
* static current from VDD. Wire loads: kit cparasitic, estimated from the routing each net needs; IN's
* wire belongs to the core's ring node, DCK's run to the output buffer to the top level.
.subckt duty VDD VSS EN IN VDT DCK
* EN inverter for the PMOS switches: minimum, it only drives two static gates
XMEP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* divider (rhigh, w 0.5u, 1.36 kOhm/sq): large enough that the rail legs draw about 3 uA and the VDT pin
* at most 5 uA (by hand), small enough that VDTS (about 40 kOhm) settles in a few ns against the copy's gate kickback
XRA  VDT vdts VSS rhigh w=0.5u l=20.3u
XRBT dp vdts VSS rhigh w=0.5u l=74.0u
XRBB dn vdts VSS rhigh w=0.5u l=59.9u
* rail switches of the divider: about 2 kOhm on, under 1 % of RBT and RBB
XMPD dp enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMND dn EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* MIM on VDTS (50 fF, 5.8 um square): holds VDTS (about 10 mV p-p ripple in the sweep) against X coupled through the copy's Cgd
XCT vdts VSS cap_cmim w=5.8u l=5.8u
* header and footer shared by both inverters (EN gating): about 3x the devices they feed (IR drop not measured)
XMPH vh enb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMNF vl EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* signal inverter on the ring node: 0.3u/0.6u, under the ring-node limit (Wn 0.5u / Wp 1u, L 0.13u);
* Wp = 2 Wn puts its trip point at 0.51 to 0.52 VDD at the five corners (DC operating point, schematic)
XMP1 x IN vh VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN1 x IN vl VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* matched copy on VDTS: same W, L, ng (drawn beside MP1/MN1, same orientation) so its pull tracks process
XMP2 x vdts vh VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2 x vdts vl VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* EN-low pull-up of X (DCK low in sleep): minimum, off while EN is high
XMPX x EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* restoring inverter: same ratio as the pair (trip point tracks theirs); 0.3u/0.6u drives the outbuf NAND
* input (0.5u/1u) and about 3 fF of wire (DCK toggled rail to rail at every point of the sweep)
XMP3 DCK x VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN3 DCK x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* estimated wire loads
XCw1 enb VSS cparasitic c=1f
XCw2 vdts VSS cparasitic c=1.5f
XCw3 dp VSS cparasitic c=0.5f
XCw4 dn VSS cparasitic c=0.5f
XCw5 vh VSS cparasitic c=1f
XCw6 vl VSS cparasitic c=1f
XCw7 x VSS cparasitic c=1.5f
XCw8 DCK VSS cparasitic c=1f
.ends duty
