// Reset test of the self-test logic (rtl/selftest.sv): from sleep or reset, and after the release,
// with every input that may be unknown there held at x, no output (DONE, PASS, SDO) may be unknown
// (x or z). Prints reset_unknowns = N: the outputs found unknown, counted once for each phase in
// which they were, and reset_checks = N, the output samples taken.
//
// Where x is legal: in sleep (EN low) every other input; in reset (RST_N low, EN high) every input
// but EN; after the release, LIM_LO, LIM_HI and DIV8 (the limits are read only with DONE high, and
// DIV8 is unknown if the prescaler is). REF must run and TEST must be low after the release: they
// clock and start the REF side, and an unknown TEST is an unknown state.
`timescale 1ps/1fs

module selftest_reset_tb;

  localparam real T_REF = 10000.0;  // ps, 100 MHz

  logic        EN, REF, DIV8, RST_N, TEST, SHIFT;
  logic [11:0] LIM_LO, LIM_HI;
  wire         DONE, PASS, SDO;

  selftest dut (.EN(EN), .REF(REF), .DIV8(DIV8), .RST_N(RST_N), .TEST(TEST), .SHIFT(SHIFT),
                .LIM_LO(LIM_LO), .LIM_HI(LIM_HI), .DONE(DONE), .PASS(PASS), .SDO(SDO));

  // REF and DIV8 toggle while ref_run and div_run are high, and are left as the phase sets them
  // otherwise. DIV8 a little under 125 MHz, so that its phase drifts against REF.
  bit ref_run = 1'b0, div_run = 1'b0;
  always #(T_REF / 2) if (ref_run) REF = (REF === 1'b1) ? 1'b0 : 1'b1;
  always #(4000.5) if (div_run) DIV8 = (DIV8 === 1'b1) ? 1'b0 : 1'b1;

  int  unknowns = 0, checks = 0;
  bit  seen_done, seen_pass, seen_sdo;

  // Samples the outputs every 500 ps for n REF cycles; an output unknown at any sample of the
  // phase counts once.
  task phase(input string name, input int n);
    seen_done = 1'b0;
    seen_pass = 1'b0;
    seen_sdo  = 1'b0;
    for (int i = 0; i < 20 * n; i++) begin
      #(500.0);
      checks += 3;
      seen_done |= $isunknown(DONE);
      seen_pass |= $isunknown(PASS);
      seen_sdo  |= $isunknown(SDO);
    end
    if (seen_done) $display("UNKNOWN %s: DONE", name);
    if (seen_pass) $display("UNKNOWN %s: PASS", name);
    if (seen_sdo)  $display("UNKNOWN %s: SDO", name);
    unknowns += seen_done + seen_pass + seen_sdo;
    $display("phase %-40s DONE %b PASS %b SDO %b", name, DONE, PASS, SDO);
  endtask

  initial begin
    #(20e9);
    $fatal(1, "selftest_reset_tb: watchdog, the test did not finish");
  end

  initial begin
    // Sleep: EN low, every other input x, then with the clocks running.
    {REF, DIV8, RST_N, TEST, SHIFT} = 'x;
    LIM_LO = 'x;
    LIM_HI = 'x;
    EN = 1'b0;
    phase("sleep, other inputs x", 10);
    ref_run = 1'b1;
    div_run = 1'b1;
    phase("sleep, REF and DIV8 running, others x", 10);

    // Reset: EN high, RST_N low, every other input x, then with the clocks running.
    ref_run = 1'b0;
    div_run = 1'b0;
    #(T_REF);
    {REF, DIV8} = 'x;
    RST_N = 1'b0;
    EN = 1'b1;
    phase("RST_N low, other inputs x", 10);
    ref_run = 1'b1;
    div_run = 1'b1;
    phase("RST_N low, REF and DIV8 running, others x", 10);

    // Released with DIV8 and the limits x, REF running, TEST and SHIFT low; then SHIFT high.
    div_run = 1'b0;
    #(T_REF);
    DIV8 = 1'bx;
    TEST = 1'b0;
    SHIFT = 1'b0;
    #(T_REF / 4);
    RST_N = 1'b1;
    phase("released, DIV8 and limits x", 50);
    SHIFT = 1'b1;
    phase("released, shifting, DIV8 and limits x", 30);
    SHIFT = 1'b0;

    // Released with DIV8 running and the limits x.
    div_run = 1'b1;
    phase("released, DIV8 running, limits x", 50);

    // From sleep to run with the limits x: EN falls and rises, RST_N high.
    EN = 1'b0;
    phase("EN low again, limits x", 5);
    EN = 1'b1;
    phase("EN high again, limits x", 50);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
