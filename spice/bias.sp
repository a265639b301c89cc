.subckt bias VDD VSS EN VCT VBN VCTB
* EN inverter: local ENB for the load's sleep switch (minimum, static inputs only)
XMib  ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMia  ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* the reference diode, its EN switch and the VBN pull-down are drawn in the core's band row (R19); VBN
* comes from there. Drawn by layout/bias.py: no wire loads here, the extraction gives them
* V-to-I on VCT: W/L 1/4; at mid VCT it keeps VCTB near VDD - VCT, so the TG's halves stay balanced
* at 500 MHz (the duty stage's input edges); at VCT = VDD the diode pair takes VCTB to 0.08 V (ss_cold)
* to 0.33 V (ff_hot), 0.19 V at tt (bench bias_vctb, extracted)
XMv   VCTB VCT nvs VSS sg13_lv_nmos w=0.5u l=2u ng=1
* floor: VBN mirror, about 0.4 uA, so VCTB stays defined near VDD - VSG at VCT = 0.3 V (0.42 to 0.51 V
* under VDD at the corners, bench bias_vctb)
XMf   VCTB VBN nvs VSS sg13_lv_nmos w=0.3u l=1u ng=1
* EN switch in series with the leg (R2): no V-to-I current in sleep whatever VCT is
XMen  nvs EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* EN switch in series with the load: cut in sleep, so the MIM holds VCTB (R14); 2u: a few mV at 20 uA
XMsw  vt ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* load: PMOS diode over NMOS diode, 4u/1u each. At high current both conduct and VCTB falls toward VDD
* less two thresholds, near VSS at ss, 1.08 V (0.08 V at ss_cold: TG PMOS well on) and higher at ff,
* 1.32 V (0.22 V at ff_cold: fmax under 3.0 GHz); at 4u the node settles within the start-up budget
XMpd  vm vm vt VDD sg13_lv_pmos w=4u l=1u ng=1
XMnd  vm vm VCTB VSS sg13_lv_nmos w=4u l=1u ng=1
* rhigh, 28 squares (about 38 kOhm): carries the low current alone, so at VCT = 0.3 V VCTB is one PMOS VSG under VDD
XRb   vm VCTB VSS rhigh w=0.5u l=14u
* MIM on VCTB: 11u x 11u = 0.18 pF (R5), to VDD so VCTB follows supply steps as the load does; holds VCTB in sleep
XCm   VDD VCTB cap_cmim w=11u l=11u
.ends bias
