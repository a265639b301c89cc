.subckt duty VDD VSS EN ENB IN VDT DCK VN VCT
* EN inverter for the PMOS switches: minimum, two static gates
XMEP enbd EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN enbd EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* signal inverter (IN) and matched copy (VDTS) drive X; VDTS above the copy's trip point pulls X down,
* so the duty of DCK (in phase with IN) rises with VDT
* divider, rhigh 0.5u wide: VDTS = 0.75 VDT + 0.12 VDD (RA 27k, RBT 168k, RBB 155k), 0.12 to 0.87 VDD;
* the 0.12 VDD bottom keeps the duty at VDT = 0 and 500 MHz 6 points under 35 % at ff_cold, where the
* ring's own mismatch (its TG halves near threshold) spreads it with a sigma of about 3 points (R20)
XRA  VDT vdts VSS rhigh w=0.5u l=9.06u
XRBT dp vdts VSS rhigh w=0.5u l=56.6u
XRBB dn vdts VSS rhigh w=0.5u l=52.3u
* rail switches of the divider: about 2 kOhm on, under 2 % of RBT and RBB; off in sleep (no DC path)
XMPD dp enbd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMND dn EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* VCT follower into VDTS: off while VCT < VDTS + Vt, as at every corner's VCT for 500 MHz; toward
* VCT = VDD it lifts the divider's bottom by about 0.1 VDD, so that the duty's low end at the top of the
* tuning range stays a pulse that OUT passes. From vh, so it is off in sleep. RF 5 um, about 15 kOhm
XMFW vh VCT fs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRF  fs vdts VSS rhigh w=0.5u l=5u
* MIM on VDTS, 50 fF: holds it against X coupled through the copy's Cgd
XCT vdts VSS cap_cmim w=5.8u l=5.8u
* header and footer shared by both inverters (EN gating)
XMPH vh enbd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMNF vl EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* signal inverter 0.6u / 1.2u: at the ends of VDT, X swings as far as this pair outruns the copy, so its
* current against X's wiring sets the shortest pulse that the stage passes (1.1 GHz at ss); one finger
* each, the P finger as wide as the drawn row allows; trip point about 0.5 VDD
XMP1 x IN vh VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMN1 x IN vl VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* the copy, drawn beside MP1/MN1 in the same orientation, so it tracks process: its PMOS matches MP1; its
* NMOS is three quarters of MN1, so that at ss its own drive, under MNL's cap, sets the pull-down at
* VDT = VDD and the duty's top there stays a pulse that OUT passes at 1.1 GHz (at ff MNL caps it)
XMP2 x vdts vh VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMN2 x vdts cl VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
* the copy's pull-down capped by a mirror of the starvers' NMOS diode (VN, 2u/0.26u): 2.9 times the band
* current, about 130 uA at band 1111 and at every corner, where the copy's own drive follows process. At
* VDT = VDD the signal PMOS must outrun it before X rises: weak at ss_hot, so the duty rises there; at
* ff_cold, where T1 stops near 0.24 V, it still outruns it, so the output keeps toggling (R20)
XMNL cl VN vl VSS sg13_lv_nmos w=5.81u l=0.26u ng=7
* EN-low pull-down of X (DCK high in sleep, OUT low by the buffer's NAND): a pull-up would feed vh through
* the copy's PMOS, and the follower from vh into VDTS and the VDT pin (3.6 uA at ff_hot, powerdown)
XMNX x ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* restoring inverter, two 0.45u / 0.9u pairs: drives the outbuf NAND (1.5 um of gate) and the DCK wire,
* and follows X's short excursions at the ends of VDT at 1 to 2.6 GHz
XMP3a DCK x VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMN3a DCK x VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMP3b DCK x VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMN3b DCK x VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
.ends duty
