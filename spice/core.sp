* array unit: current source, same finger as the reference diode's (IBIAS/8 each), and its switch
.subckt core_unit D VBN S VSS
XMs x VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* switch on the drain side: a few mV at 2.5 uA; off, it isolates the unit from the sum node
XMw D S x VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends core_unit

* reference finger: one eighth of the IBIAS diode, the unit's source device; in the switch's place an
* off device on the drain, so each finger sees the neighbours and the wiring that a unit does
.subckt core_ref D VBN VSS
XMs D VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMx D VSS D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends core_ref

* static gates for the band switches (static inputs: no crowbar at rest)
.subckt core_inv Y A VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends core_inv
.subckt core_and2 Y A B VDD VSS
XMn1 yb A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMn2 n1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp1 yb A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp2 yb B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMn3 Y yb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp3 Y yb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends core_and2

.subckt core VDD VSS EN IBIAS B0 B1 B2 B3 VBN VCT VCTB VDT DCK PCK
* ---- enable and band decode
XIe1 ENB EN VDD VSS core_inv
XIe2 ENI ENB VDD VSS core_inv
XA0 S0 B0 ENI VDD VSS core_and2
XA1 S1 B1 ENI VDD VSS core_and2
XA2 S2 B2 ENI VDD VSS core_and2
XA3 S3 B3 ENI VDD VSS core_and2

* ---- reference branch (R19): IBIAS diode, its EN switch, the VBN pull-down
* diode connection (no DC current): TG, both halves so it conducts from 0 to the VBN level; EN low
* opens the IBIAS pin (S3)
XMsn IBIAS EN  VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsp IBIAS ENB VBN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* sleep: VBN to VSS so the diode and every array unit are off
XMvbn VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- band array, I = Iu (1 + B) with Iu = IBIAS / 8: 16 equal units, the diode's 8 fingers (R) and 2
* end dummies in the order of the drawn row, each half the mirror of the other about the centre:
*   dummy | B3 R B2 B1 R B3 B3 R B2 B3 R base | B0 R B3 B2 R B3 B3 R B1 B2 R B3 | dummy
* every group's centroid at the centre (base and B0 straddle it); the fingers and the units at about
* the same mean square distance from it; the dummies carry no current
XUd1 VSS VSS VSS VSS core_unit
XU3a VP VBN S3 VSS core_unit
XR1  IBIAS VBN VSS core_ref
XU2a VP VBN S2 VSS core_unit
XU1a VP VBN S1 VSS core_unit
XR2  IBIAS VBN VSS core_ref
XU3b VP VBN S3 VSS core_unit
XU3c VP VBN S3 VSS core_unit
XR3  IBIAS VBN VSS core_ref
XU2b VP VBN S2 VSS core_unit
XU3d VP VBN S3 VSS core_unit
XR4  IBIAS VBN VSS core_ref
XUb  VP VBN ENI VSS core_unit
XU0  VP VBN S0 VSS core_unit
XR5  IBIAS VBN VSS core_ref
XU3e VP VBN S3 VSS core_unit
XU2c VP VBN S2 VSS core_unit
XR6  IBIAS VBN VSS core_ref
XU3f VP VBN S3 VSS core_unit
XU3g VP VBN S3 VSS core_unit
XR7  IBIAS VBN VSS core_ref
XU1b VP VBN S1 VSS core_unit
XU2d VP VBN S2 VSS core_unit
XR8  IBIAS VBN VSS core_ref
XU3h VP VBN S3 VSS core_unit
XUd2 VSS VSS VSS VSS core_unit

* ---- starving bias (R4)
* sum diode: 16 Iu, about 45 uA at 1111
XMsd VP VP VDD VDD sg13_lv_pmos w=4u l=0.26u ng=4
* mirror leg 1:1 into the NMOS diode: bottom starvers at the band's ratio too
XMml VN VP VDD VDD sg13_lv_pmos w=4u l=0.26u ng=4
* NMOS diode: half the PMOS width for the same VGS overdrive
XMnd VN VN VSS VSS sg13_lv_nmos w=2u l=0.26u ng=2
* sleep: VP to VDD, VN to VSS, every starver off
XMvp VP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMvn VN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* decaps, about 0.1 pF beside 0.5 / 0.25 pF of starver gates: small enough to settle within start-up
XMcp VDD VP VDD VDD sg13_lv_pmos w=5u l=2u ng=1
XMcn VSS VN VSS VSS sg13_lv_nmos w=3u l=2u ng=1

* ---- ring: starved inverter i (input T of stage i-1, output Ai) -> TG -> Ti
* top starver 64 x 1u/0.26u, 16x the sum diode: its copy ratio sets the ff_cold ceiling (3.0 GHz); at
*   ss, 1.08 V it sits in triode and its width sets fmax
* bottom starver 32 x 1u/0.26u, 16x the NMOS diode
* inverter 6u / 3u at L min: drive at ss beside the fixed tap and wire loads
* TG 2.2u / 4.4u at L min: about 0.9 kOhm at VCT = VDD; the fmax optimum beside its own junctions
XMs0p sp0 VP VDD VDD sg13_lv_pmos w=64u l=0.26u ng=64
XMi0p A0 T2 sp0 VDD sg13_lv_pmos w=6u l=0.13u ng=6
XMi0n A0 T2 sn0 VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMs0n sn0 VN VSS VSS sg13_lv_nmos w=32u l=0.26u ng=32
XMt0n A0 VCT  T0 VSS sg13_lv_nmos w=2.2u l=0.13u ng=2
XMt0p A0 VCTB T0 VDD sg13_lv_pmos w=4.4u l=0.13u ng=4

XMs1p sp1 VP VDD VDD sg13_lv_pmos w=64u l=0.26u ng=64
XMi1p A1 T0 sp1 VDD sg13_lv_pmos w=6u l=0.13u ng=6
XMi1n A1 T0 sn1 VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMs1n sn1 VN VSS VSS sg13_lv_nmos w=32u l=0.26u ng=32
XMt1n A1 VCT  T1 VSS sg13_lv_nmos w=2.2u l=0.13u ng=2
XMt1p A1 VCTB T1 VDD sg13_lv_pmos w=4.4u l=0.13u ng=4

XMs2p sp2 VP VDD VDD sg13_lv_pmos w=64u l=0.26u ng=64
XMi2p A2 T1 sp2 VDD sg13_lv_pmos w=6u l=0.13u ng=6
XMi2n A2 T1 sn2 VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMs2n sn2 VN VSS VSS sg13_lv_nmos w=32u l=0.26u ng=32
XMt2n A2 VCT  T2 VSS sg13_lv_nmos w=2.2u l=0.13u ng=2
XMt2p A2 VCTB T2 VDD sg13_lv_pmos w=4.4u l=0.13u ng=4

* ---- rail reservoirs, MIM 7u x 7u (about 75 fF) on each starver drain. Without them, at band 0000
* and VCT = VDD, the inverters drag their own rails with their input, the stage's gain falls under one
* and the ring settles at VDD/2 at the fast corners (doc/design-notes.md).
XCmp0 sp0 VDD cap_cmim w=7u l=7u
XCmp1 sp1 VDD cap_cmim w=7u l=7u
XCmp2 sp2 VDD cap_cmim w=7u l=7u
XCmn0 sn0 VSS cap_cmim w=7u l=7u
XCmn1 sn1 VSS cap_cmim w=7u l=7u
XCmn2 sn2 VSS cap_cmim w=7u l=7u

* ---- fmin floor (R8): beside each TG, minimum copies of the starvers at their own L (gates VN, VP),
* so the floor current is a fixed share of the starving current at every corner and band
* NMOS 0.15u/0.26u: 1/213 of the bottom starver; PMOS 0.15u/0.26u: 1/427 of the top starver;
* minimum W because their junctions load A and T at fmax
XMf0n A0 VN T0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XMf0p A0 VP T0 VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
XMf1n A1 VN T1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XMf1p A1 VP T1 VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
XMf2n A2 VN T2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XMf2p A2 VP T2 VDD sg13_lv_pmos w=0.15u l=0.26u ng=1

* ---- sleep holds (R2): A0 T0 = 0, A1 T1 = 1, A2 T2 = 0, so stage 0 launches the first edge at wake
* minimum W: the starvers are cut in sleep, so a hold only outruns leakage
XH0an A0 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XH0tn T0 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XH1ap A1 EN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XH1tp T1 EN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XH2an A2 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XH2tn T2 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- taps: A0 the PCK chain's first inverter, A1 and A2 its dummies; T1 the duty stage's input inverter
* (0.6u / 1.2u), T0 and T2 a dummy of half its size each: a full-size pair on T0 and T2 cost 2.3 % of
* fmax at ss_hot (scratch tune runs on the extracted core: 1.066 against 1.090 GHz)
XMk1n k1 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMk1p k1 A0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMd1n kd1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd1p kd1 A1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMd2n kd A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd2p kd A2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* duty stage on the TG node T1: RC edges that scale with the period reach the 35/65 % duty rows (R6)
Xduty VDD VSS EN ENB T1 VDT DCK VN VCT duty
XMe0n ke0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe0p ke0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMe2n ke2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe2p ke2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---- PCK chain (R7): fanout about 3 a stage, edges under 80 ps into the prescaler at ss_hot
XMk2n k2 k1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMk2p k2 k1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMk3n PCK k2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMk3p PCK k2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
.ends core
