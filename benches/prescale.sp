* Capravo bench prescale: band and VCT for 100 MHz, the prescaler on the core's PCK
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(div8) v(xdut.pck)
.options method=gear reltol=1e-4
.tran {tstep} {tstop}
.include record.inc
