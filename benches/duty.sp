* Capravo bench duty: VCT for 500 MHz, VDT stepped through five levels
.include surround.inc
.param tstop=60n tstep=5p
.save v(out)
.options method=trap reltol=3e-4
.tran {tstep} {tstop}
.include record.inc
