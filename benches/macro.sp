* Capravo bench macro: the whole macro from EN rising, top band, VCT = VDD, 50 fF on OUT, DIV8 into a kit gate.
* Run by capravo/bench.py (bench_macro: stops after settling plus three DIV8 periods, counted), which sets tstop, tstep and the
* surroundings' parameters after this deck.
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(div8) i(vdd)
.tran {tstep} {tstop}
.include record.inc
