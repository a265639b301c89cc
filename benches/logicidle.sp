* Capravo bench logicidle: the routed self-test logic alone, idle with REF running, then asleep
* EN high from the start, RST_N low for the first 20 ns, TEST and SHIFT low, the limits at 0; REF at
* 100 MHz and DIV8 at 125 MHz (the ring at 1 GHz), each from a kit inverter with the edges of its own
* drive; the other inputs through 1 kOhm with 100 ps edges; each output into a kit inverter's input. The
* drivers and loads run on their own supply, so i(VDD) is the logic's alone. EN falls at 280 ns with REF
* still running (R1). flow/idle.py runs it and takes the currents.
VDD vdd 0 {vdd}
VBS vbs 0 {vdd}
Vref refs 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Xref ref refs vbs 0 sg13g2_inv_1
Vdiv divs 0 PULSE(0 {vdd} 3n 100p 100p 3.9n 8n)
Xdiv div8 divs vbs 0 sg13g2_inv_1
Ven ens 0 PWL(0 {vdd} 280n {vdd} 280.1n 0)
Ren ens en 1k
Vrst rsts 0 PWL(0 0 20n 0 20.1n {vdd})
Rrst rsts rst_n 1k
Vlow lows 0 0
Rtest lows test 1k
Rshift lows shift 1k
Rlo11 lows lo11 1k
Rlo10 lows lo10 1k
Rlo9 lows lo9 1k
Rlo8 lows lo8 1k
Rlo7 lows lo7 1k
Rlo6 lows lo6 1k
Rlo5 lows lo5 1k
Rlo4 lows lo4 1k
Rlo3 lows lo3 1k
Rlo2 lows lo2 1k
Rlo1 lows lo1 1k
Rlo0 lows lo0 1k
Rhi11 lows hi11 1k
Rhi10 lows hi10 1k
Rhi9 lows hi9 1k
Rhi8 lows hi8 1k
Rhi7 lows hi7 1k
Rhi6 lows hi6 1k
Rhi5 lows hi5 1k
Rhi4 lows hi4 1k
Rhi3 lows hi3 1k
Rhi2 lows hi2 1k
Rhi1 lows hi1 1k
Rhi0 lows hi0 1k
Xlogic vdd 0 en ref div8 rst_n test shift lo11 lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 done pass sdo selftest
Xdone ndone done vbs 0 sg13g2_inv_1
Xpass npass pass vbs 0 sg13g2_inv_1
Xsdo nsdo sdo vbs 0 sg13g2_inv_1
.save v(done) v(pass) v(sdo) i(vdd)
.options method=gear
.tran {tstep} {tstop}
.include record.inc
