// Broken on purpose: the file stops inside an instance.
module selftest (DIV8, DONE, EN, PASS, REF, RST_N, SDO, SHIFT, TEST, LIM_HI, LIM_LO);
 input DIV8; output DONE; input EN; output PASS; input REF; input RST_N; output SDO; input SHIFT;
 input TEST; input [11:0] LIM_HI; input [11:0] LIM_LO;
 sg13g2_nand2_1 _1_ (.A(REF), .B(EN),
