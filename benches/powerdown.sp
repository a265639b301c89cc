* Capravo bench powerdown: ring running, EN falls mid-cycle; VDD and IBIAS pin current in sleep.
* Run by capravo/bench.py (bench_powerdown: the current is averaged 2.0 to 2.5 us after EN falls), which sets tstop, tstep and the
* surroundings' parameters after this deck.
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) i(vdd) i(vibm)
.tran {tstep} {tstop}
.include record.inc
