* Capravo bench power: VCT set for 1 GHz (searched); power from VDD and the IBIAS pin.
* Run by capravo/bench.py (bench_power: averaged over 16 whole periods of OUT), which sets tstop, tstep and the
* surroundings' parameters after this deck.
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(ibias) i(vdd) i(vibm)
.tran {tstep} {tstop}
.include record.inc
