* Capravo bench tune: top band, VCT = VDD and 0.3 V
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(xdut.vctb)
.options method=trap reltol=3e-4
.tran {tstep} {tstop}
.include record.inc
