// The self-test bench's top: capravo (the model with the self-test logic) runs one window of the
// logic at each setting given as plusargs, reads the count out on SDO, and prints for each setting k
// count_k, expected_k (the model's own f / 8 x the window of 1024 REF periods), f_k (Hz) and pass_k,
// then `done`. REF is 100 MHz; TEST, SHIFT and the limits change on REF's falling edges, as a tester
// that drives them from REF's timing.
// Plusargs: +vct<k>=V +vdt<k>=V +band<k>=B for k = 0, 1, ... up to the first missing vct<k>; +ibias=A.
`timescale 1ps/1fs

module selftest_tb;
  localparam real REF_PS  = 10000.0;  // 100 MHz
  localparam int  WINDOW  = 1024;     // REF periods in a window
  localparam int  TIMEOUT = 4000;     // REF periods from TEST to DONE at most (window, return of ack, margin)
  logic       EN = 1'b0, REF = 1'b0, RST_N = 1'b0, TEST = 1'b0, SHIFT = 1'b0;
  logic [11:0] LIM_LO = '0, LIM_HI = '1;
  logic [3:0] B = 4'hf;
  real        IBIAS = 20e-6, VCT = 0.0, VDT = 0.0;
  logic       OUT, DIV8, DONE, PASS, SDO;

  capravo dut (.EN(EN), .IBIAS(IBIAS), .VCT(VCT), .VDT(VDT), .B(B), .OUT(OUT), .DIV8(DIV8),
               .REF(REF), .RST_N(RST_N), .TEST(TEST), .SHIFT(SHIFT), .LIM_LO(LIM_LO), .LIM_HI(LIM_HI),
               .DONE(DONE), .PASS(PASS), .SDO(SDO));

  always #(REF_PS / 2) REF = ~REF;

  real expected, f;
  int  k, band, i, waited, count;
  string name;

  task automatic cycles(input int n);
    repeat (n) @(negedge REF);
  endtask

  initial begin
    if (!$value$plusargs("ibias=%f", IBIAS)) IBIAS = 20e-6;
    for (k = 0; ; k++) begin
      $sformat(name, "vct%0d=%%f", k);
      if (!$value$plusargs(name, VCT)) break;
      $sformat(name, "vdt%0d=%%f", k);
      if (!$value$plusargs(name, VDT)) begin $display("no vdt%0d", k); $finish; end
      $sformat(name, "band%0d=%%d", k);
      if (!$value$plusargs(name, band)) begin $display("no band%0d", k); $finish; end
      // each window from a fresh wake and reset: the ring settles before TEST rises
      @(negedge REF);
      EN = 1'b0;
      RST_N = 1'b0;
      TEST = 1'b0;
      SHIFT = 1'b0;
      B = band;
      cycles(4);
      EN = 1'b1;
      cycles(2);
      RST_N = 1'b1;
      // the logic's DIV8 side leaves reset on DIV8's own edges: the start-up and four DIV8 periods
      f = dut.vco.f_hz;
      cycles($rtoi((dut.vco.startup_s + 4 * 8.0 / f) / (REF_PS * 1e-12)) + 2);
      expected = f / 8.0 * WINDOW * REF_PS * 1e-12;
      LIM_LO = $rtoi(expected) - 1;
      LIM_HI = $rtoi(expected) + 2;
      TEST = 1'b1;
      waited = 0;
      while (DONE !== 1'b1 && waited < TIMEOUT) begin
        cycles(1);
        waited++;
      end
      if (DONE !== 1'b1) begin $display("setting %0d: no DONE within %0d REF periods", k, TIMEOUT); $finish; end
      if (dut.vco.f_hz != f) begin $display("setting %0d: the model's f moved during the window", k); $finish; end
      TEST = 1'b0;
      cycles(2);
      // SDO shows bit 11 with DONE high; each REF rise with SHIFT high moves it one bit down
      count = 0;
      for (i = 11; i >= 0; i--) begin
        if (SDO !== 1'b0 && SDO !== 1'b1) begin $display("setting %0d: SDO unknown at bit %0d", k, i); $finish; end
        count = (count << 1) | SDO;
        SHIFT = 1'b1;
        cycles(1);
        SHIFT = 1'b0;
        cycles(1);
      end
      $display("f_%0d = %.9e", k, f);
      $display("expected_%0d = %.6f", k, expected);
      $display("count_%0d = %0d", k, count);
      $display("pass_%0d = %0d", k, PASS === 1'b1);
    end
    if (k == 0) begin $display("no +vct0"); $finish; end
    $display("done");
    $finish;
  end
endmodule
