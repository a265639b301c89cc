* surroundings of the whole macro: the analog pins' sources, and the logic's with the test mode idle:
* REF at 100 MHz with 100 ps edges, free-running through sleep (R1); RST_N high, TEST and SHIFT low, the
* limits 0 and 4095; every input through 1 kOhm. 50 fF on OUT; DIV8, DONE, PASS and SDO each into a kit
* gate, as the tester's or a neighbour's input.
.include ../spice/capravo.sp
.include sources.inc
.param tref=10n
Vref refs 0 PULSE(0 {vdd} 1.3n 100p 100p {tref/2-100p} {tref})
Rref refs ref 1k
Vhigh highs 0 {vdd}
Vlow lows 0 0
Rrst highs rst_n 1k
Rtest lows test 1k
Rshift lows shift 1k
Rlo11 lows lim_lo11 1k
Rlo10 lows lim_lo10 1k
Rlo9 lows lim_lo9 1k
Rlo8 lows lim_lo8 1k
Rlo7 lows lim_lo7 1k
Rlo6 lows lim_lo6 1k
Rlo5 lows lim_lo5 1k
Rlo4 lows lim_lo4 1k
Rlo3 lows lim_lo3 1k
Rlo2 lows lim_lo2 1k
Rlo1 lows lim_lo1 1k
Rlo0 lows lim_lo0 1k
Rhi11 highs lim_hi11 1k
Rhi10 highs lim_hi10 1k
Rhi9 highs lim_hi9 1k
Rhi8 highs lim_hi8 1k
Rhi7 highs lim_hi7 1k
Rhi6 highs lim_hi6 1k
Rhi5 highs lim_hi5 1k
Rhi4 highs lim_hi4 1k
Rhi3 highs lim_hi3 1k
Rhi2 highs lim_hi2 1k
Rhi1 highs lim_hi1 1k
Rhi0 highs lim_hi0 1k
Xdut vdd 0 en ibias vct vdt b3 b2 b1 b0 out div8 ref rst_n test shift
+ lim_lo11 lim_lo10 lim_lo9 lim_lo8 lim_lo7 lim_lo6 lim_lo5 lim_lo4 lim_lo3 lim_lo2 lim_lo1 lim_lo0
+ lim_hi11 lim_hi10 lim_hi9 lim_hi8 lim_hi7 lim_hi6 lim_hi5 lim_hi4 lim_hi3 lim_hi2 lim_hi1 lim_hi0
+ done pass sdo capravo
* the estimated loads of the nets between the blocks
.include wires.inc
Xwires xdut.xana.vbn xdut.xana.vctb xdut.xana.dck xdut.xana.pck ibias 0 capravo_wires
Xwlogic div8 0 capravo_logic_wires
Cout out 0 50f
Xldiv ndiv div8 vdd 0 sg13g2_inv_1
Xldone ndone done vdd 0 sg13g2_inv_1
Xlpass npass pass vdd 0 sg13g2_inv_1
Xlsdo nsdo sdo vdd 0 sg13g2_inv_1
