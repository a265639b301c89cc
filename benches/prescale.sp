* Capravo bench prescale: band and VCT for 100 MHz, the prescaler on the core's PCK
.include surround.inc
.param tstop=60n tstep=5p
.save v(out) v(div8) v(xdut.pck)
* Gear's second order at 1e-4: the row reads PCK's 20-80 % rise, which needs the edge resolved; the
* trapezoidal rule at 3e-4 gave 89 ps at ss_hot against 45.8 (doc/design-notes.md, "CI's cost")
.options method=gear reltol=1e-4
.tran {tstep} {tstop}
.include record.inc
