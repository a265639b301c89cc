* Capravo bench bands: f at bands 0000, 0111 and 1111 with VCT = VDD, and the ring's own duty (R4).
* Run by capravo/bench.py (bench_bands), which sets tstop, tstep and the band bits after this deck.
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(xdut.xcore.a2)
.tran {tstep} {tstop}
.include record.inc
