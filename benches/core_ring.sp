* Capravo bench core_ring: the drawn core alone, top band, VCT = VDD; prints the ring's frequency at PCK.
* The core with the bias block's schematic, DCK into the output buffer and PCK into the prescaler (their
* schematics), the estimated loads of the nets between the blocks (wires.inc); inputs through 1 kOhm, EN
* with 100 ps edges, IBIAS from the bench mirror. Frequency over 10 periods counted from the 40th rising
* PCK edge.
.include ../spice/bias.sp
.include ../spice/outbuf.sp
.include ../spice/prescaler.sp
.include ibias_src.inc
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
Xref vbs ibias bench_ibias
Ven ens 0 PWL(0 0 0.2n 0 0.3n {vdd})
Ren ens en 1k
Vvct vcts 0 {vdd}
Rvct vcts vct 1k
Vvdt vdts 0 {vdd/2}
Rvdt vdts vdt 1k
Vb b1s 0 {vdd}
Rb3 b1s b3 1k
Rb2 b1s b2 1k
Rb1 b1s b1 1k
Rb0 b1s b0 1k
Xbias vdd 0 en vct vbn vctb bias
Xcore vdd 0 en ibias b0 b1 b2 b3 vbn vct vctb vdt dck pck core
Xbuf vdd 0 en dck out outbuf
Xpre vdd 0 en pck div8 prescaler
Cout out 0 50f
* DIV8 drives one gate input, as in the macro: the devices of the kit's sg13g2_inv_1
XMln ndiv div8 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XMlp ndiv div8 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
* the estimated loads of the nets between the blocks, as in the macro's benches
.include wires.inc
Xwires vbn vctb dck pck ibias 0 capravo_wires
* rshunt: 1 TOhm from every node to ground (1 pA at VDD). The extracted core holds three floating poly pieces
* at the divider's ends, which the sign-off tool ties to ground through 1e15 Ohm; without a shunt ngspice finds
* no operating point at ss_cold.
* The trapezoidal rule at 10 ps: its error in the period at a step h is that of Gear's second order at
* h / 2 (capravo/bench.py, STEP), so the figure is that of Gear's 5 ps steps, in about 0.6 of the time.
.options method=trap reltol=3e-4 rshunt=1e12
.save v(pck)
* 75 ns: the 50th rise comes at 53 to 54 ns at ss, the slowest corners (1.10 to 1.12 GHz)
.tran 10p 75n
.meas tran t40 WHEN v(pck)={vdd/2} RISE=40
.meas tran t50 WHEN v(pck)={vdd/2} RISE=50
.meas tran fmax_ghz PARAM='10 / (t50 - t40) / 1e9'
.end
