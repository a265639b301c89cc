* Capravo bench macro: the whole macro from EN rising, top band, VCT = VDD
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(div8) i(vdd)
.options method=gear reltol=1e-4
.tran {tstep} {tstop}
.include record.inc
