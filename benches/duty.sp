* Capravo bench duty: VCT set for 500 MHz (searched), VDT swept over five values.
* Run by capravo/bench.py (bench_duty, bench_dutyshift and bench_dutymid), which sets tstop, tstep and the
* surroundings' parameters after this deck.
.include surround.inc
.param tstop=60n tstep=5p
.save v(out)
.tran {tstep} {tstop}
.include record.inc
