// The model bench's top: runs capravo at the points given as plusargs and prints, for each point k,
// f_k (Hz, from OUT's rising edges over PERIODS periods), duty_k (%) and startup_k (s, EN rising to
// the end of the first period within 1 % of the last one), then `done`.
// Plusargs: +vct<k>=V +vdt<k>=V +band<k>=B for k = 0, 1, ... up to the first missing vct<k>; +ibias=A.
`timescale 1ps/1fs

module model_tb;
  localparam int PERIODS = 16;
  logic       EN = 1'b0, REF = 1'b0, RST_N = 1'b0, TEST = 1'b0, SHIFT = 1'b0;
  logic [11:0] LIM_LO = '0, LIM_HI = '1;
  logic [3:0] B = 4'hf;
  real        IBIAS = 20e-6, VCT = 0.0, VDT = 0.0;
  logic       OUT, DIV8, DONE, PASS, SDO;

  capravo dut (.EN(EN), .IBIAS(IBIAS), .VCT(VCT), .VDT(VDT), .B(B), .OUT(OUT), .DIV8(DIV8),
               .REF(REF), .RST_N(RST_N), .TEST(TEST), .SHIFT(SHIFT), .LIM_LO(LIM_LO), .LIM_HI(LIM_HI),
               .DONE(DONE), .PASS(PASS), .SDO(SDO));

  real rises[0:PERIODS];
  real falls[0:PERIODS];
  real t_en, first, span, high, settle;
  int  k, band, i, j;
  string name;

  initial begin
    if (!$value$plusargs("ibias=%f", IBIAS)) IBIAS = 20e-6;
    for (k = 0; ; k++) begin
      $sformat(name, "vct%0d=%%f", k);
      if (!$value$plusargs(name, VCT)) break;
      $sformat(name, "vdt%0d=%%f", k);
      if (!$value$plusargs(name, VDT)) begin $display("no vdt%0d", k); $finish(1); end
      $sformat(name, "band%0d=%%d", k);
      if (!$value$plusargs(name, band)) begin $display("no band%0d", k); $finish(1); end
      B = band;
      EN = 1'b0;
      #1000;
      EN = 1'b1;
      t_en = $realtime;
      for (i = 0; i <= PERIODS; i++) begin
        @(posedge OUT) rises[i] = $realtime;
        @(negedge OUT) falls[i] = $realtime;
      end
      span = rises[PERIODS] - rises[0];
      high = 0.0;
      for (i = 0; i < PERIODS; i++) high += falls[i] - rises[i];
      // start-up: the end of the first period after which every period lies within 1 % of the last
      settle = rises[PERIODS] - t_en;
      for (i = PERIODS; i >= 1; i--) begin
        if ((rises[i] - rises[i - 1]) > 1.01 * (rises[PERIODS] - rises[PERIODS - 1]) ||
            (rises[i] - rises[i - 1]) < 0.99 * (rises[PERIODS] - rises[PERIODS - 1])) break;
        settle = rises[i] - t_en;
      end
      $display("f_%0d = %.9e", k, PERIODS / (span * 1e-12));
      $display("duty_%0d = %.6f", k, 100.0 * high / span);
      $display("startup_%0d = %.6e", k, settle * 1e-12);
    end
    if (k == 0) begin $display("no +vct0"); $finish(1); end
    $display("done");
    $finish;
  end
endmodule
