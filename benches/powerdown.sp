* Capravo bench powerdown: ring running, EN falls mid-cycle, sleep current
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) i(vdd) i(vibm)
.options method=gear reltol=1e-4
.tran {tstep} {tstop}
.include record.inc
