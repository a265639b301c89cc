.subckt capravo VDD VSS EN IBIAS VCT VDT B3 B2 B1 B0 OUT DIV8 REF RST_N TEST SHIFT
+ LIM_LO11 LIM_LO10 LIM_LO9 LIM_LO8 LIM_LO7 LIM_LO6 LIM_LO5 LIM_LO4 LIM_LO3 LIM_LO2 LIM_LO1 LIM_LO0
+ LIM_HI11 LIM_HI10 LIM_HI9 LIM_HI8 LIM_HI7 LIM_HI6 LIM_HI5 LIM_HI4 LIM_HI3 LIM_HI2 LIM_HI1 LIM_HI0
+ DONE PASS SDO
* the macro: the analog part, and the routed self-test logic on its own switched supply VDDL. The blocks
* only, wired as drawn (the top's LVS schematic): the estimated loads of the nets between them are the
* benches' (benches/wires.inc) until the top is drawn and extracted.
Xana   VDD VSS EN IBIAS VCT VDT B3 B2 B1 B0 OUT DIV8 capravo_analog
Xsw    VDD VSS EN VDDL ENL logicsw
Xtest  VDDL VSS ENL REF DIV8 RST_N TEST SHIFT
+ LIM_LO11 LIM_LO10 LIM_LO9 LIM_LO8 LIM_LO7 LIM_LO6 LIM_LO5 LIM_LO4 LIM_LO3 LIM_LO2 LIM_LO1 LIM_LO0
+ LIM_HI11 LIM_HI10 LIM_HI9 LIM_HI8 LIM_HI7 LIM_HI6 LIM_HI5 LIM_HI4 LIM_HI3 LIM_HI2 LIM_HI1 LIM_HI0
+ DONE PASS SDO selftest
.ends capravo

.subckt capravo_analog VDD VSS EN IBIAS VCT VDT B3 B2 B1 B0 OUT DIV8
* the analog blocks; the benches that need no logic (searches, tuning, duty, start-up) take this part
* alone, with DIV8 loaded by the logic's input gate
Xbias VDD VSS EN VCT VBN VCTB bias
Xcore VDD VSS EN IBIAS B0 B1 B2 B3 VBN VCT VCTB VDT DCK PCK core
Xbuf  VDD VSS EN DCK OUT outbuf
Xpre  VDD VSS EN PCK DIV8 prescaler
.ends capravo_analog
