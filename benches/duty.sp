* Capravo bench duty: VCT for 500 MHz, VDT stepped through five levels
.include surround.inc
.param tstop=60n tstep=5p
.save v(out)
.options method=gear reltol=1e-4
.tran {tstep} {tstop}
.include record.inc
