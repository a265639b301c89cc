* Capravo bench power: VCT for 1 GHz, VDD and IBIAS pin power
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(ibias) i(vdd) i(vibm)
.options method=gear reltol=1e-4
.tran {tstep} {tstop}
.include record.inc
