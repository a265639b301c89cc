* Capravo bench wake: the ring runs at a searched VCT, sleeps and wakes
.include surround.inc
.param tstop=60n tstep=5p tmax=5p
.save v(out) v(xdut.vctb) i(vibm)
* a settling time against the run's own final period: 3e-4 gave 0.3 % of 1e-4's figure at tt in 0.6 of the time
.options method=gear reltol=3e-4
* steps of up to tmax: in sleep only leakage moves; ngspice's error control takes short ones at edges
.tran {tstep} {tstop} 0 {tmax}
.include record.inc
