* Capravo bench prescale: band and VCT set for 100 MHz (searched); the prescaler clocked by the core's own PCK.
* Run by capravo/bench.py (bench_prescale: three DIV8 periods, counted), which sets tstop, tstep and the
* surroundings' parameters after this deck.
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(div8) v(xdut.pck)
.tran {tstep} {tstop}
.include record.inc
