* Capravo bench bands: f at bands 0000, 0111, 1111 and the carry 0111 to 1000, VCT = VDD
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(xdut.xcore.a2)
.options method=trap reltol=3e-4
.tran {tstep} {tstop}
.include record.inc
