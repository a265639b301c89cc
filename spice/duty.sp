.subckt duty VDD VSS EN IN VDT DCK VN
* EN inverter for the PMOS switches: minimum, two static gates
XMEP enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* signal inverter (IN) and matched copy (VDTS) drive X; VDTS above the copy's trip point pulls X down,
* so the duty of DCK (in phase with IN) rises with VDT
* divider, rhigh 0.5u wide: VDTS = 0.70 VDT + 0.17 VDD (RA 41k, RBT 167k, RBB 218k), 0.17 to 0.87 VDD:
* at the bottom, 0.155 VDD stuck the output at ss_hot in two of ten mismatch samples; the top, with the
* copy's pull-down capped (MNL), no longer stops the output at ff_cold; the mid-scale, 0.52 VDD, keeps
* OUT toggling at band 0000 and VCT = VDD, where MNL carries a sixteenth (R6, R20)
XRA  VDT vdts VSS rhigh w=0.5u l=13.74u
XRBT dp vdts VSS rhigh w=0.5u l=56.6u
XRBB dn vdts VSS rhigh w=0.5u l=74.0u
* rail switches of the divider: about 2 kOhm on, under 1 % of RBT and RBB; off in sleep (no DC path)
XMPD dp enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMND dn EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* MIM on VDTS, 50 fF: holds it against X coupled through the copy's Cgd
XCT vdts VSS cap_cmim w=5.8u l=5.8u
* header and footer shared by both inverters (EN gating): about 3x the devices they feed
XMPH vh enb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMNF vl EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* signal inverter 0.3u / 0.6u: a small load on the ring node; trip point 0.51 to 0.52 VDD at the corners
XMP1 x IN vh VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN1 x IN vl VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* matched copy: same W, L and ng, drawn beside MP1/MN1 in the same orientation, so it tracks process
XMP2 x vdts vh VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2 x vdts cl VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* the copy's pull-down capped by a mirror of the starvers' NMOS diode (VN, 2u/0.26u): 1.25 times the band
* current, about 55 uA at band 1111 and at every corner, where the copy's own drive follows process. At
* VDT = VDD the signal PMOS must outrun it before X rises: weak at ss_hot, so the duty rises there; at
* ff_cold, where T1 stops near 0.24 V, it still outruns it, so the output keeps toggling (R20)
XMNL cl VN vl VSS sg13_lv_nmos w=2.5u l=0.26u ng=3
* EN-low pull-up of X, so DCK is low in sleep
XMPX x EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* restoring inverter, the pair's ratio: drives the outbuf NAND (1.5 um of gate) and the DCK wire
XMP3 DCK x VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN3 DCK x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends duty
