* Capravo bench power: whole macro at the VCT for 1 GHz, logic idle with REF running; VDD and IBIAS pin power
.include whole.inc
.param tstop=60n tstep=5p
.save v(out) v(ibias) i(vdd) i(vibm)
* KLU: the routed logic makes the matrix about 25 times the analog part's
.options method=gear reltol=1e-4 klu
* steps of at most 20 ps: within 1 % of the analog benches' steps on f and on power at 1 GHz (scratch runs)
.tran {tstep} {tstop} 0 20p
.include record.inc
