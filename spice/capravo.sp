.subckt capravo VDD VSS EN IBIAS VCT VDT B3 B2 B1 B0 OUT DIV8 REF RST_N TEST SHIFT
+ LIM_LO11 LIM_LO10 LIM_LO9 LIM_LO8 LIM_LO7 LIM_LO6 LIM_LO5 LIM_LO4 LIM_LO3 LIM_LO2 LIM_LO1 LIM_LO0
+ LIM_HI11 LIM_HI10 LIM_HI9 LIM_HI8 LIM_HI7 LIM_HI6 LIM_HI5 LIM_HI4 LIM_HI3 LIM_HI2 LIM_HI1 LIM_HI0
+ DONE PASS SDO
* the macro: the analog part, and the routed self-test logic on its own switched supply VDDL
Xana   VDD VSS EN IBIAS VCT VDT B3 B2 B1 B0 OUT DIV8 capravo_analog
Xsw    VDD VSS EN VDDL ENL logicsw
Xtest  VDDL VSS ENL REF DIV8 RST_N TEST SHIFT
+ LIM_LO11 LIM_LO10 LIM_LO9 LIM_LO8 LIM_LO7 LIM_LO6 LIM_LO5 LIM_LO4 LIM_LO3 LIM_LO2 LIM_LO1 LIM_LO0
+ LIM_HI11 LIM_HI10 LIM_HI9 LIM_HI8 LIM_HI7 LIM_HI6 LIM_HI5 LIM_HI4 LIM_HI3 LIM_HI2 LIM_HI1 LIM_HI0
+ DONE PASS SDO selftest
* DIV8 runs about 30 um from the prescaler to the logic's input gate; ENL about 40 um from the switch
* to the logic's EN gates (in its block's load)
XCw5 DIV8 VSS cparasitic c=3f
.ends capravo

.subckt capravo_analog VDD VSS EN IBIAS VCT VDT B3 B2 B1 B0 OUT DIV8
* the analog blocks; the benches that need no logic (searches, tuning, duty, start-up) take this part
* alone, with DIV8 loaded by the logic's input gate
Xbias VDD VSS EN VCT VBN VCTB bias
Xcore VDD VSS EN IBIAS B0 B1 B2 B3 VBN VCT VCTB VDT DCK PCK core
Xbuf  VDD VSS EN DCK OUT outbuf
Xpre  VDD VSS EN PCK DIV8 prescaler
* Estimated wire loads of the nets between blocks: VBN runs about 40 um from the core's reference
* diode to the bias block's floor, VCTB as far back into the core (about 0.1 fF/um with the fringe);
* IBIAS about 30 um from its pin into the core; DCK and PCK leave the core for the buffer and the
* prescaler over about 20 um.
XCw1 VBN  VSS cparasitic c=4f
XCw2 VCTB VSS cparasitic c=4f
XCw3 DCK  VSS cparasitic c=2f
XCw4 PCK  VSS cparasitic c=2f
XCw5 IBIAS VSS cparasitic c=3f
.ends capravo_analog
