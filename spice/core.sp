* Capravo core: band array, starving bias, three-stage starved ring with transmission-gate tuning,
* sleep holds, PCK chain, and the duty stage (instantiated from duty.sp).
* Hand-written. Devices sg13_lv; junction areas from the kit wrapper (w, ng); every net between devices
* carries an estimated wire load (kit cparasitic) until the core is drawn. No m= anywhere: matched units
* are repeated instances.
*
* Band current I = Iu (1 + B), Iu = IBIAS/8, about 2.5 to 3 uA (one unit copies one finger of the bias
* diode). The sum diode (PMOS, 16 Iu, about 45 uA at 1111) biases the three top starvers at K = 16; a
* 1:1 PMOS mirror leg into an NMOS diode biases the three bottom starvers at the same K = 16 (R4).
* Ring: starved inverter -> TG (NMOS gate VCT, PMOS gate VCTB) -> next stage, three stages. Beside each
* TG a floor pair (NMOS gate VN, PMOS gate VP) carries a fixed fraction of the starving current, so
* fmin at VCT = 0.3 V is bounded at every corner while the TG stays the tuning element (R8).
* Each starver's drain (the stage's virtual rail) carries a MIM reservoir, without which the ring
* stalled at VDD/2 at band 0000 at the fast corners.
* Stage outputs A0 A1 A2 (starved-inverter outputs; rail to rail at the top band and low VCT, about
* 0.8 to 0.9 V peak to peak at bands 0000 and 0001 with VCT = VDD) carry one Wn 0.5u / Wp 1u inverter
* each: A0 the PCK chain, A1 and A2 dummies. TG nodes T0 T1 T2 drive the next stage and carry one
* Wn 0.3u / Wp 0.6u inverter each: T1 the duty stage's input, T0 and T2 dummies.
* Sleep (EN low): array switches, starvers (VP to VDD, VN to VSS) and the ring are off; the ring nodes
* are held A0 = T0 = 0, A1 = T1 = 1, A2 = T2 = 0, so stage 0 alone is inconsistent and launches the
* first edge at EN rising (R2). Each ring node carries one 0.15u hold switch.

* ---- array unit: NMOS source on VBN (W 1u, L 0.5u: same finger as the bias diode) + series switch
.subckt core_unit D VBN S VSS
XMs x VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* switch at the drain side, 0.5u: Vds a few mV at 2.5 uA, isolates the unit from the sum node when off
XMw D S x VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCw x VSS cparasitic c=0.3f
.ends core_unit

* ---- static gates for the band switches (inputs are static pins: no crowbar at rest)
.subckt core_inv Y A VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends core_inv
.subckt core_and2 Y A B VDD VSS
XMn1 yb A n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMn2 n1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp1 yb A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp2 yb B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XCw1 n1 VSS cparasitic c=0.2f
XCw2 yb VSS cparasitic c=0.5f
XMn3 Y yb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp3 Y yb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends core_and2

.subckt core VDD VSS EN B0 B1 B2 B3 VBN VCT VCTB VDT DCK PCK
* ---- enable and band decode
XIe1 ENB EN VDD VSS core_inv
XIe2 ENI ENB VDD VSS core_inv
XA0 S0 B0 ENI VDD VSS core_and2
XA1 S1 B1 ENI VDD VSS core_and2
XA2 S2 B2 ENI VDD VSS core_and2
XA3 S3 B3 ENI VDD VSS core_and2
XCe1 ENB VSS cparasitic c=6f
XCe2 ENI VSS cparasitic c=4f
XCs0 S0 VSS cparasitic c=1f
XCs1 S1 VSS cparasitic c=1.5f
XCs2 S2 VSS cparasitic c=2f
XCs3 S3 VSS cparasitic c=3f

* ---- band array: 16 equal units + 2 end dummies, in the order of the drawn row:
*   dummy | B3 B3 B3 B3 | B2 B2 | B1 | base | B0 | B1 | B2 B2 | B3 B3 B3 B3 | dummy
* base and B0 at the centre beside the sum diode; each weight split about the centre.
* Units: D (to the sum node VP), VBN, switch gate, VSS.
XUd1 VSS VSS VSS VSS core_unit
XU3a VP VBN S3 VSS core_unit
XU3b VP VBN S3 VSS core_unit
XU3c VP VBN S3 VSS core_unit
XU3d VP VBN S3 VSS core_unit
XU2a VP VBN S2 VSS core_unit
XU2b VP VBN S2 VSS core_unit
XU1a VP VBN S1 VSS core_unit
XUb  VP VBN ENI VSS core_unit
XU0  VP VBN S0 VSS core_unit
XU1b VP VBN S1 VSS core_unit
XU2c VP VBN S2 VSS core_unit
XU2d VP VBN S2 VSS core_unit
XU3e VP VBN S3 VSS core_unit
XU3f VP VBN S3 VSS core_unit
XU3g VP VBN S3 VSS core_unit
XU3h VP VBN S3 VSS core_unit
XUd2 VSS VSS VSS VSS core_unit
* dummies: every terminal on VSS (no current, no load on VBN); they give the end units drawn neighbours

* ---- sum diode and starving bias (R4)
* sum diode: 4 fingers 1u/0.26u carry 16 Iu, about 45 uA at 1111 (VP about 0.55 V at tt)
XMsd VP VP VDD VDD sg13_lv_pmos w=4u l=0.26u ng=4
* mirror leg 1:1 into the NMOS diode: the bottom starvers see the band current at the same ratio
XMml VN VP VDD VDD sg13_lv_pmos w=4u l=0.26u ng=4
* NMOS diode: 2 fingers 1u/0.26u (NMOS about 2x stronger per width than PMOS)
XMnd VN VN VSS VSS sg13_lv_nmos w=2u l=0.26u ng=2
* sleep: VP to VDD and VN to VSS, every starver off
XMvp VP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMvn VN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* decaps on the starver gate lines (about 0.1 pF each, beside the 0.5 pF / 0.25 pF of starver gates):
* ring edges couple through the starver Cgd; kept small so VP and VN settle within the start-up budget
XMcp VDD VP VDD VDD sg13_lv_pmos w=5u l=2u ng=1
XMcn VSS VN VSS VSS sg13_lv_nmos w=3u l=2u ng=1
XCvp VP VSS cparasitic c=10f
XCvn VN VSS cparasitic c=8f

* ---- ring: starved inverter i (input T of stage i-1, output Ai) -> TG -> Ti
* top starver: 64 fingers 1u/0.26u = 16x the sum diode, about 0.7 mA peak at 1111 where it saturates
*   (tt, ff); at ss, 1.08 V it sits in triode and the stack, not the copy, sets the edge: its width is
*   the ss fmax, its copy ratio the ff_cold ceiling (3.0 GHz)
* bottom starver: 32 fingers 1u/0.26u = 16x the NMOS diode (same current as the top, R4)
* inverter: Wp 6u / Wn 3u, L min: drive at ss, 1.08 V, large beside the fixed tap and wire loads
* TG: Wn 2.2u / Wp 4.4u, L min: R_on about 0.9 kOhm at VCT = VDD (scaled from 1 kOhm at 2u/4u). With the
*   floor pair beside it, of 2u, 2.2u and 2.4u (NMOS; PMOS twice) 2.4u gave the highest fmax at tt, 2.2u
*   0.2 % less, 2u 0.8 % less; of 2.2u, 2.4u and 2.6u, 2.2u gave the highest at ff_cold, 2.6u 0.6 % less
*   (scratch runs of the tune bench's VDD deck)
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

* ---- virtual-rail capacitors: a kit MIM from each top starver's drain (sp) to VDD and from each bottom
* starver's drain (sn) to VSS, 7u x 7u (about 75 fF). Why: at low starving current (band 0000, 40 uA a
* starver) the inverter devices follow their input onto sp and sn (the rails moved by about 0.7 of the
* input at 0.1 to 1 GHz), so the stage's gain near the ring's frequency is the charge shared between
* the rail and the stage's load, and with a strong TG (VCT = VDD, no lag of its own) it fell to 0.6 to 0.8
* where the stage's lag reaches 60 degrees: at ff, 1.32 V the ring decayed to VDD/2 (AC analysis of
* the closed ring at its DC point, stage T0 -> T1, and transient runs). The MIM holds each rail, so the
* inverter switches against charge that it does not have to pull from the starver; with it that gain
* is 1.9 to 2.0 at ff_hot and ff_cold, band 0000 (1.3 at 30 fF, 1.6 at 50 fF, 2.2 at 100 fF); 75 fF for margin against
* the drawn core's extra node load. Top band, VCT = VDD: fmax 1 % higher at ss_cold (scratch), 2.77 GHz at
* ff_cold (tune bench), under the 3.0 GHz ceiling. Side effect: at band 0000 each starver now conducts
* all cycle into its reservoir, so f follows I / (C V) (1.14 GHz at tt, bands bench) and the bands
* above it step less (f(1111) / f(0111) = 1.12 at tt). MIM: linear, no DC path in sleep, drawn over the ring.
XCmp0 sp0 VDD cap_cmim w=7u l=7u
XCmp1 sp1 VDD cap_cmim w=7u l=7u
XCmp2 sp2 VDD cap_cmim w=7u l=7u
XCmn0 sn0 VSS cap_cmim w=7u l=7u
XCmn1 sn1 VSS cap_cmim w=7u l=7u
XCmn2 sn2 VSS cap_cmim w=7u l=7u

* ---- fmin floor (R8): from Ai to Ti beside each TG, an NMOS whose gate is the bottom starver line VN
* and a PMOS whose gate is the top starver line VP. Each is a small copy of its starver at the starver's
* own L (0.26u), so its current is a fixed fraction of the starving current G_M at every corner and band:
* where the TG is below threshold (VCT = 0.3 V) the floor still moves Ti rail to rail (the NMOS pulls
* down to Ai = VSS, the PMOS up to Ai = VDD) and fmin cannot collapse; above it the TG tunes.
* NMOS 0.15u/0.26u (minimum W): 1/213 of the bottom starver (32u/0.26u) by W/L;
* PMOS 0.15u/0.26u (minimum W): 1/427 of the top starver (64u/0.26u) by W/L.
* Minimum widths because every floor junction loads A and T at fmax: a 0.25u NMOS / 0.5u PMOS pair cost
* 3.6 % of fmax at tt beside the 2u/4u TG (scratch run); with this pair, the 2.2u/4.4u TG and the 0.15u
* holds below, fmax is within 1.3 % of the core without a floor at every corner (tune bench's VDD deck);
* fmin stays above 20 MHz at ss_cold, so the 0.3 V run ends within a few hundred ns.
* Sleep: VN = VSS and VP = VDD turn both off.
XMf0n A0 VN T0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XMf0p A0 VP T0 VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
XMf1n A1 VN T1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XMf1p A1 VP T1 VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
XMf2n A2 VN T2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XMf2p A2 VP T2 VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
* floor wire loads: each pair sits at the end of its TG's diffusion rows, about 1 um of Metal1 from the
* A and T straps; VN and VP run about 5 um further to reach the three pairs
XCfa0 A0 VSS cparasitic c=0.1f
XCft0 T0 VSS cparasitic c=0.1f
XCfa1 A1 VSS cparasitic c=0.1f
XCft1 T1 VSS cparasitic c=0.1f
XCfa2 A2 VSS cparasitic c=0.1f
XCft2 T2 VSS cparasitic c=0.1f
XCfvn VN VSS cparasitic c=0.5f
XCfvp VP VSS cparasitic c=0.5f

* ---- sleep holds (R2): pattern A0 T0 = 0, A1 T1 = 1, A2 T2 = 0; stage 0 launches at EN rising.
* 0.15u (minimum W) switches, one a node: in sleep the starvers are cut, so a hold only outruns the ring's
* leakage; at 0.15u instead of 0.3u they gave back 0.6 % of fmax at ff_cold (scratch run of the tune
* bench's VDD deck), a third of what the floor pair costs there.
XH0an A0 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XH0tn T0 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XH1ap A1 EN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XH1tp T1 EN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XH2an A2 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XH2tn T2 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- ring wire loads: each A node runs to the TG, the floor pair, its tap inverter and its hold; T to the
* next stage, its tap inverter and its hold
XCa0 A0 VSS cparasitic c=2f
XCa1 A1 VSS cparasitic c=2f
XCa2 A2 VSS cparasitic c=2f
XCt0 T0 VSS cparasitic c=2f
XCt1 T1 VSS cparasitic c=2f
XCt2 T2 VSS cparasitic c=2f
XCp0 sp0 VSS cparasitic c=1f
XCp1 sp1 VSS cparasitic c=1f
XCp2 sp2 VSS cparasitic c=1f
XCn0 sn0 VSS cparasitic c=1f
XCn1 sn1 VSS cparasitic c=1f
XCn2 sn2 VSS cparasitic c=1f
XCvb VBN VSS cparasitic c=6f

* ---- taps. A0 A1 A2 (starved-inverter outputs) each carry one Wn 0.5u / Wp 1u inverter: A0 the PCK
* chain's first inverter, A1 and A2 dummies. T0 T1 T2 (TG nodes) each carry one Wn 0.3u / Wp 0.6u
* inverter: T1 the duty stage's input inverter, T0 and T2 dummies. So the three stages see equal loads.
* A0: PCK chain, first inverter
XMk1n k1 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMk1p k1 A0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* A1: dummy tap, the PCK inverter's size; output loaded like the PCK inverter's (k1: 1f wire, 1u/2u gate)
XMd1n kd1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd1p kd1 A1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCkd1 kd1 VSS cparasitic c=4f
* A2: dummy tap, as on A1
XMd2n kd A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd2p kd A2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCkd kd VSS cparasitic c=4f
* T1: duty stage. Its input is the TG node: RC edges that scale with the period reach the 35/65 % duty
* rows, where a starved-inverter output (fast full-swing edges) gave only 36 to 58 % (R6)
Xduty VDD VSS EN T1 VDT DCK duty
* T0, T2: dummies of the duty stage's input inverter (Wn 0.3u / Wp 0.6u); each output carries the load of
* the duty stage's node x beyond that inverter's own drains: the copy's and the sleep pull-up's drains
* and the restoring inverter's gates (about 2.5 fF) and its 1.5 fF of wire, 4f in all
XMe0n ke0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe0p ke0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XCke0 ke0 VSS cparasitic c=4f
XMe2n ke2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMe2p ke2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XCke2 ke2 VSS cparasitic c=4f

* ---- PCK chain: fanout about 3 per stage, 80 ps edges into the prescaler input (about 1u/2u) at ss_hot
XMk2n k2 k1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMk2p k2 k1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XMk3n PCK k2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMk3p PCK k2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
XCk1 k1 VSS cparasitic c=1f
XCk2 k2 VSS cparasitic c=1.5f
XCk3 PCK VSS cparasitic c=4f
* DCK runs from the duty stage to the output buffer
XCdk DCK VSS cparasitic c=3f
.ends core
