* Capravo bench tune: top band; VCT = VDD for fmax, VCT = 0.3 V for fmin.
* Run by capravo/bench.py (bench_tune: the 0.3 V run stops after three periods, counted), which sets tstop, tstep and the
* surroundings' parameters after this deck.
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(xdut.vctb)
.tran {tstep} {tstop}
.include record.inc
