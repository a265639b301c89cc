* duty: Capravo duty stage (hand-written, sg13_lv).
* An inverter on the ring node IN (MP1/MN1) and a matched copy (MP2/MN2) whose gates take VDTS
* drive one node X; the restoring inverter MP3/MN3 gives DCK.  VDTS is VDT squeezed toward mid-rail
* by a kit-resistor divider (RA from VDT, RB to each rail) so that the copy can move the trip point of
* IN only inside the ring node's swing: duty = f(VDT), and DCK toggles at every VDT (no stuck end).
* VDTS = (VDT/RA + VDD/RB)/(1/RA + 2/RB); RB = 2 RA gives VDTS = VDD/4 + VDT/2.
* EN low: header MPH and footer MNF cut both inverters, the divider's rail legs are cut by MPD/MND
* (the VDT pin then sees only gates: no DC path), MPX pulls X to VDD, so DCK = VSS; no current.
* Wire loads: the kit's cparasitic, estimated from the routing; IN's wire is the core's (ring node).
.subckt duty VDD VSS EN IN VDT DCK
* EN inverter for the PMOS switches: minimum, it only drives two static gates
XMEP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* divider: RA 60k from VDT, RB 120k to each rail (rhigh, 1.36 kOhm/sq, w 0.5u); about 5 uA from VDD
XRA VDT vdts VSS rhigh w=0.5u l=20.3u
XRBP dp vdts VSS rhigh w=0.5u l=40.6u
XRBN dn vdts VSS rhigh w=0.5u l=40.6u
* rail switches of the divider: ~2 kOhm on, under 2 % of RB, matched on-resistance so VDTS stays centred
XMPD dp enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMND dn EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* MIM on VDTS: holds it against kickback from X through the copy's gate-drain overlap (RC ~ 2.4 ns)
XCT vdts VSS cap_cmim w=5.8u l=5.8u
* header and footer shared by both inverters (EN gating); 4x the devices they feed so the IR drop is small
XMPH vh enb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMNF vl EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* signal inverter on the ring node: the ring-node load limit (Wn 0.5u / Wp 1u, L 0.13u)
XMP1 x IN vh VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 x IN vl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* matched copy on VDTS: same W, L, ng and orientation as MP1/MN1 so the trip point tracks process
XMP2 x vdts vh VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 x vdts vl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* EN-low pull-up of X (DCK low in sleep); minimum, off in run
XMPX x EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* restoring inverter: drives the outbuf NAND input (~Wn 0.5u/Wp 1u) plus the wire to it
XMP3 DCK x VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN3 DCK x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* estimated wire loads
XCw1 enb VSS cparasitic c=1f
XCw2 vdts VSS cparasitic c=1f
XCw3 dp VSS cparasitic c=0.5f
XCw4 dn VSS cparasitic c=0.5f
XCw5 vh VSS cparasitic c=1f
XCw6 vl VSS cparasitic c=1f
XCw7 x VSS cparasitic c=1.5f
XCw8 DCK VSS cparasitic c=3f
.ends duty
