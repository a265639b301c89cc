// A small routed netlist of the selftest pins, typed for the tests of flow/ in the form that
// OpenROAD's write_verilog gives (escaped names, bus bits, an open output, an assign).
module selftest (DIV8,
    DONE,
    EN,
    PASS,
    REF,
    RST_N,
    SDO,
    SHIFT,
    TEST,
    LIM_HI,
    LIM_LO);
 input DIV8;
 output DONE;
 input EN;
 output PASS;
 input REF;
 input RST_N;
 output SDO;
 input SHIFT;
 input TEST;
 input [11:0] LIM_HI;
 input [11:0] LIM_LO;

 wire ref_in;
 wire ref_clk;
 wire \c[3] ;
 wire net7;
 wire one;

 sg13g2_and2_1 u_ref_en (.A(REF),
    .B(EN),
    .X(ref_in));
 sg13g2_lgcp_1 u_ref_cg (.CLK(ref_in),
    .GATE(TEST),
    .GCLK(ref_clk));
 sg13g2_dfrbp_1 \c[3]$_DFF_PN0_  (.CLK(ref_clk),
    .D(LIM_LO[3]),
    .Q(\c[3] ),
    .Q_N(),
    .RESET_B(RST_N));
 sg13g2_nand2_1 _12_ (.A(\c[3] ),
    .B(LIM_HI[11]),
    .Y(net7));
 sg13g2_antennanp ANTENNA_1 (.A(LIM_HI[11]));
 sg13g2_tiehi _13_ (.L_HI(one));
 sg13g2_mux2_1 _14_ (.A0(one),
    .A1(DIV8),
    .S(SHIFT),
    .X(DONE));
 sg13g2_buf_1 output2 (.A(net7),
    .X(PASS));
 assign SDO = \c[3] ;
endmodule
