.subckt capravo VDD VSS EN IBIAS VCT VDT B3 B2 B1 B0 OUT DIV8
* the analog pins; the self-test logic's pins join with the logic
Xbias VDD VSS EN IBIAS VCT VBN VCTB bias
Xcore VDD VSS EN B0 B1 B2 B3 VBN VCT VCTB VDT DCK PCK core
Xbuf  VDD VSS EN DCK OUT outbuf
Xpre  VDD VSS EN PCK DIV8 prescaler
* Estimated wire loads of the nets between blocks: VBN and VCTB run about 40 um from the bias block
* into the core (about 0.1 fF/um with the fringe); DCK and PCK leave the core for the buffer and the
* prescaler over about 20 um.
XCw1 VBN  VSS cparasitic c=4f
XCw2 VCTB VSS cparasitic c=4f
XCw3 DCK  VSS cparasitic c=2f
XCw4 PCK  VSS cparasitic c=2f
.ends capravo
