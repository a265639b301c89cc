* Capravo bench startup: EN rises from a settled sleep (the operating point with EN low), VCT = VDD.
* Run by capravo/bench.py (bench_startup: longer runs until the period has settled), which sets tstop, tstep and the
* surroundings' parameters after this deck.
.include surround.inc
.param tstop=60n tstep=5p
.save v(out)
.tran {tstep} {tstop}
.include record.inc
