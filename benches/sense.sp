* Capravo bench sense: the ring at a fixed VCT with a small current drawn from VBN or VCTB, so that the
* change of f against the change of the line gives the line's sensitivity (for the noise estimate)
.include surround.inc
.param tstop=60n tstep=5p ivbn=0 ivctb=0
Ivbn xdut.vbn 0 {ivbn}
Ivctb xdut.vctb 0 {ivctb}
.save v(out) v(xdut.vbn) v(xdut.vctb)
.options method=trap reltol=3e-4
.tran {tstep} {tstop}
.include record.inc
