* Capravo bench power: whole macro at the VCT for 1 GHz, logic idle with REF running; VDD and IBIAS pin power
.include whole.inc
.param tstop=60n tstep=5p
.save v(out) v(ibias) i(vdd) i(vibm)
* KLU: the routed logic makes the circuit about 13 times the analog part's devices (about 15 % faster)
* the trapezoidal rule at reltol 3e-4, as the macro deck
.options method=trap reltol=3e-4 klu
* steps of at most 20 ps, 50 a period at 1 GHz; ngspice's error control takes shorter ones at edges
.tran {tstep} {tstop} 0 20p
.include record.inc
