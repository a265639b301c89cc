* Capravo bias block: IBIAS diode -> VBN, VCT -> VCTB (complement), EN gating.
* Hand-written. Devices sg13_lv; junction areas from the kit wrapper (w, ng); wire loads are estimates
* (kit cparasitic) until the block is drawn.
*
* VBN: the 20 uA reference flows into an NMOS diode made of 8 fingers equal to the core's band-array
* unit (W 1u, L 0.5u, 2.5 uA each), so one array unit copies IBIAS/8 = 2.5 uA. The diode's gate-drain
* connection is a transmission-gate switch that carries no DC current (pin voltage = VBN at every
* corner). EN low opens it and pulls VBN to VSS: the diode is then off and the bench reference sees an
* open pin, so no current flows from IBIAS in sleep. VBN re-establishes at each wake; its line carries
* only 8 + 16 unit gates plus the floor device, about 0.15 pF with wiring.
* VCTB: VCT drives a long NMOS V-to-I (about 17 uA at VCT = VDD, tt), a small VBN-mirrored floor
* (about 0.4 uA) keeps VCTB defined at VCT = 0.3 V; both feed a weak PMOS diode whose VSG rises with the
* current, so VCTB falls as VCT rises. An EN switch in series cuts the leg in sleep and a PMOS pulls
* VCTB to VDD. A kit MIM capacitor of 0.18 pF (about 10x the three TG PMOS gates, 4u x 0.13u each) holds VCTB against
* the ring's edges coupled through the TG gate overlap (R5).
.subckt bias VDD VSS EN IBIAS VCT VBN VCTB
* EN inverter: local ENB for the sleep switches (minimum, static inputs only)
XMib  ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMia  ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XCw1  ENB VSS cparasitic c=1f
* reference diode: 8 fingers of the array unit (W 1u, L 0.5u each) -> IBIAS/8 per unit
XMd   IBIAS VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8
* diode connection (no DC current): TG, both halves so it conducts from 0 to the VBN level
XMsn  IBIAS EN  VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsp  IBIAS ENB VBN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* sleep: VBN to VSS so the diode and every array unit are off
XMvbn VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCw2  IBIAS VSS cparasitic c=3f
XCw3  VBN   VSS cparasitic c=8f
* V-to-I on VCT: W/L = 1/4, about 17 uA at VCT = VDD (tt, 28 uA at ff_cold): VCTB leg < 0.04 mW at tt;
* the current slews the 0.18 pF of VCTB from VDD at each wake (about 8 ns at tt)
XMv   VCTB VCT nvs VSS sg13_lv_nmos w=0.5u l=2u ng=1
* floor: VBN mirror at (0.3/1)/(1/0.5) = 0.15 of a unit, about 0.4 uA; VCTB defined at VCT = 0.3 V
XMf   VCTB VBN nvs VSS sg13_lv_nmos w=0.3u l=1u ng=1
* EN switch in series with the leg (R2): no V-to-I current in sleep whatever VCT is
XMen  nvs EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCw4  nvs VSS cparasitic c=1f
* PMOS diode: W/L 1/1: VCTB about 0.73 V at VCT = 0.3 V and 0.23 V at VCT = VDD (tt), falling as VCT rises
XMpd  VCTB VCTB VDD VDD sg13_lv_pmos w=1u l=1u ng=1
* sleep pull-up of VCTB (TG PMOS off, R2)
XMpu  VCTB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* MIM on VCTB: 11u x 11u = 0.18 pF (R5), to VDD so VCTB follows supply steps as the diode does
XCm   VDD VCTB cap_cmim w=11u l=11u
XCw5  VCTB VSS cparasitic c=5f
.ends bias
