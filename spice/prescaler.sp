.subckt prescaler VDD VSS EN PCK DIV8
* three TSPC divide-by-2 stages in ripple (p-latch A B C, precharged node D E F, output G H I; D = Q).
* Sleep: CK1 low, Q pulled high, Y2 Y3 low, every node at a rail; DIV8 = not Q3 = 0. DIV8 rises on the
* 4th rising PCK edge after EN (the 3rd if PCK is high as EN rises). The dynamic nodes hold their state
* down to 10 MHz on PCK at ff_hot.
* Drawn by layout/prescaler.py: no wire loads here; the benches simulate the extracted layout.
* --- clock input: NAND2(PCK, EN) -> CKB, inverter -> CK1
* PCK sees 1.4u N + 1.6u P = 3u of gate, the load of a Wn 1u / Wp 2u inverter. The N/P split lowers the
* NAND trip point: with 1u/2u, 85 ps PCK edges at 3.2 GHz ss_hot shrank the CK1 high phase to 34 % and
* stage 1 missed toggles; with 1.4u/1.6u it divides to 3.5 GHz with those edges
XMC1N CKB PCK CS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
* EN foot 2.8u (2 fingers): static input, twice the PCK NMOS so that the series stack does not slow CKB falling
XMC1E CS EN VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=2
XMC1P CKB PCK VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
* EN PMOS minimum: holds CKB high in sleep only
XMC1Q CKB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* CK1 driver 1.2u/2.4u: stage-1 clock gates are 3.6 um, fanout about 1 for sharp CK1 edges at 3 GHz
XMC2N CK1 CKB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMC2P CK1 CKB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
* --- ENB for the sleep pull-downs of stages 2 and 3 (static, minimum)
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* --- stage 1, clock CK1 (up to 3 GHz): 1.5x the stage-2 widths; divides to 3.75 GHz at ss with 30 ps edges
* N of the latch (C) smaller than the P pair (A B): it only has to pull X1 low while the clock is low
XM1A A1 Q1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XM1B X1 CK1 A1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XM1C X1 Q1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM1D Y1 CK1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XM1E Y1 X1 B1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XM1F B1 CK1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XM1G Q1 Y1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM1H Q1 Y1 C1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XM1I C1 CK1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
* sleep: Q1 high (CK1 is low, so Y1 is precharged high and the Q1 pull-down is off); minimum, static
XM1R Q1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* --- stage 2, clock Q1 (up to 1.5 GHz): near minimum widths, it runs at half the rate of stage 1
XM2A A2 Q2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM2B X2 Q1 A2 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM2C X2 Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2D Y2 Q1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM2E Y2 X2 B2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM2F B2 Q1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM2G Q2 Y2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2H Q2 Y2 C2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM2I C2 Q1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* sleep: Q2 high, Y2 low (its clock Q1 is high, so the Y2 precharge PMOS is off); minimum, static
XM2R Q2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2S Y2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- stage 3, clock Q2 (up to 750 MHz): same widths as stage 2 (Q3 also drives the output inverter)
XM3A A3 Q3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM3B X3 Q2 A3 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM3C X3 Q3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3D Y3 Q2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XM3E Y3 X3 B3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM3F B3 Q2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM3G Q3 Y3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM3H Q3 Y3 C3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM3I C3 Q2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* sleep: Q3 high, Y3 low, as stage 2; minimum, static
XM3R Q3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3S Y3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- output inverter: DIV8 = not Q3, drives one kit logic input (about 2 fF) plus its wire; 0.6u/1.2u
* keeps the Q3 load small and still gives DIV8 edges well under 100 ps
XMONN DIV8 Q3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMONP DIV8 Q3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends prescaler
