// A bench of the model's modes, written for tests/test_model.py: DIV8 against OUT while running, both
// in sleep (EN low), and the ring with IBIAS under and over IBIAS_STOP. Prints name = number, then done.
`timescale 1ps/1fs

module model_modes_tb;
  logic EN = 1'b0;
  real IBIAS = 20e-6, VCT = 1.2, VDT = 0.6;
  logic [3:0] B = 4'hf;
  logic OUT, DIV8;
  capravo_vco vco (.EN(EN), .IBIAS(IBIAS), .VCT(VCT), .VDT(VDT), .B(B), .OUT(OUT), .DIV8(DIV8));

  int outs = 0, divs = 0;
  always @(posedge OUT) outs++;
  always @(posedge DIV8) divs++;

  initial begin
    #1000 EN = 1'b1;
    #200000;
    outs = 0;
    divs = 0;
    #400000;
    $display("div_ratio = %0d", (outs + 4) / divs);
    EN = 1'b0;
    #10;
    $display("out_low_asleep = %0d", OUT === 1'b0);
    $display("div8_low_asleep = %0d", DIV8 === 1'b0);
    outs = 0;
    divs = 0;
    #100000;
    $display("out_edges_asleep = %0d", outs);
    $display("div8_edges_asleep = %0d", divs);
    IBIAS = 0.5 * vco.IBIAS_STOP;
    EN = 1'b1;
    #100000;
    $display("out_edges_starved = %0d", outs);
    IBIAS = 20e-6;
    #100000;
    $display("out_edges_fed = %0d", outs);
    $display("done");
    $finish;
  end
endmodule
