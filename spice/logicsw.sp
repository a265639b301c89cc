.subckt logicsw VDD VSS EN VDDL ENL
* Power switch of the self-test logic (R10 fallback): the routed logic leaks 1.96 uA at ff_hot with its
* supply on (bench logicidle), over the power-down row's 2 uA with the analog part's 0.29 uA, so a PMOS
* header cuts its supply VDDL in sleep. ENL, the logic's EN, rises only once VDDL is up, so that the
* logic's reset (EN low) holds while VDDL ramps at wake; it falls with EN at once.
* --- EN inverter -> ENB, the header's gate (static but for wake and sleep)
XMP1 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* --- header: 16u at minimum L. 8u dropped 0.02 V at 100 uA at ff_hot and 0.04 V at ss_hot (scratch DC
* runs), but with the DIV8 domain's edges VDDL dipped 11 % below VDD at every corner in the macro bench;
* 16u with the larger MIM: mean drop about 2 %, dips 4 to 7 %. 60 nA off at ff_hot against the logic's
* 1.96 uA; L = 0.3u would leak 8 times less but drop 3 times more (scratch DC runs)
XMh VDDL ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
* VDDL to VSS in sleep: the logic's nodes settle at 0 within nanoseconds instead of drifting down with its
* leakage, and DONE, PASS and SDO are held low; it carries the header's off current (minimum size)
XMd VDDL ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* MIM on VDDL, 42u x 42u, about 2.6 pF beside the logic's own 2.9 pF: it carries the DIV8 domain's edge
* currents; a MIM leaks nothing in sleep
XCm VDDL VSS cap_cmim w=42u l=42u
* --- VDDL detector: an inverter on VDDL, a strong PMOS over a weak, long NMOS, so it trips at 0.59 to
* 0.72 VDD (ss 1.08 V to ff 1.32 V, scratch DC sweeps), then an inverter back: PG high once VDDL is up
XMP2 PGB VDDL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 PGB VDDL VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1
XMP3 PG PGB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN3 PG PGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- ENL = EN and PG: NAND, then an inverter for the logic's three EN gates
XMP4 ENLB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP5 ENLB PG VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN4 ENLB EN NS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN5 NS PG VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP6 ENL ENLB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN6 ENL ENLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends logicsw
