* surroundings of the analog part: the analog pins' sources, 50 fF on OUT, DIV8 into a kit inverter (the
* logic's DIV8 input is one sg13g2_and2_1 input, of about the same capacitance).
.include ../spice/capravo.sp
.include sources.inc
Xdut vdd 0 en ibias vct vdt b3 b2 b1 b0 out div8 capravo_analog
* the estimated loads of the nets between the blocks
.include wires.inc
Xwires xdut.vbn xdut.vctb xdut.dck xdut.pck ibias 0 capravo_wires
Cout out 0 50f
Xlogic ndiv div8 vdd 0 sg13g2_inv_1
