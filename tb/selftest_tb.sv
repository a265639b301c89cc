// Self-checking bench of the self-test logic (rtl/selftest.sv) around the model (model/capravo.sv).
// Prints a line for each case and, at the end, checks = N and failures = N (every check counted).
//
// The model's DIV8 clocks the logic inside `capravo` for the cases at the macro's frequencies. A
// second `selftest`, `direct`, takes a DIV8 from this bench where a frequency or an edge must be exact
// or is beyond the model: the datasheet's slowest (1 MHz) and fastest (399 MHz, over the model's fmax)
// DIV8, saturation (420 MHz), a DIV8 slower than the time-out allows (150 kHz), and DIV8 edges placed
// within 50 ps of the window's closing REF edge (S1).
`timescale 1ps/1fs

module selftest_tb;

  // REF at 100 MHz; the tester's inputs (TEST, SHIFT, LIM_LO, LIM_HI) move T_IN after REF rises and
  // the outputs are read there too.
  localparam real T_REF  = 10000.0;  // ps
  localparam real T_IN   = 2000.0;   // ps
  localparam int  WINDOW = 1024;     // REF cycles
  localparam real T_WIN  = WINDOW * T_REF * 1e-12;  // s

  // The datasheet's range of the self-test, from the logic's time-out and the 400 MHz timing target.
  // Slowest: after the window, ack must fall within the 512-cycle time-out (5.12 us); that takes at
  // most three DIV8 periods (two synchroniser stages and one of metastability) and three REF cycles,
  // so 3 T + 30 ns <= 5.12 us, T <= 1.70 us, 590 kHz; 1 MHz keeps a margin of 1.7.
  // Fastest: timing closes at 400 MHz; 399 MHz counts at most 4087, under the saturation at 4095.
  localparam real F_DIV8_MIN = 1e6;
  localparam real F_DIV8_MAX = 399e6;
  localparam int  COUNT_SAT  = 4095;

  // Longest wait for DONE: the window, the time-out, the synchronisers.
  localparam int  DONE_MAX   = WINDOW + 512 + 16;

  logic REF = 1'b0;
  always #(T_REF / 2) REF = ~REF;

  logic        EN, RST_N = 1'b0, TEST = 1'b0, SHIFT = 1'b0;
  logic [11:0] LIM_LO = '0, LIM_HI = '0;
  logic [3:0]  B = 4'b1111;
  real         IBIAS = 20e-6, VCT = 1.2, VDT = 0.6;
  logic        use_direct = 1'b0;   // TEST and SHIFT go to `direct` instead of the model
  wire         OUT, DIV8, DONE_M, PASS_M, SDO_M, DONE_D, PASS_D, SDO_D;

  capravo dut (.EN(EN), .IBIAS(IBIAS), .VCT(VCT), .VDT(VDT), .B(B), .OUT(OUT), .DIV8(DIV8),
               .REF(REF), .RST_N(RST_N), .TEST(TEST && !use_direct), .SHIFT(SHIFT && !use_direct),
               .LIM_LO(LIM_LO), .LIM_HI(LIM_HI), .DONE(DONE_M), .PASS(PASS_M), .SDO(SDO_M));

  logic div8_tb = 1'b0;
  selftest direct (.EN(EN), .REF(REF), .DIV8(div8_tb), .RST_N(RST_N), .TEST(TEST && use_direct),
                   .SHIFT(SHIFT && use_direct), .LIM_LO(LIM_LO), .LIM_HI(LIM_HI),
                   .DONE(DONE_D), .PASS(PASS_D), .SDO(SDO_D));

  wire done_o = use_direct ? DONE_D : DONE_M;
  wire pass_o = use_direct ? PASS_D : PASS_M;
  wire sdo_o  = use_direct ? SDO_D  : SDO_M;

  // The bench's DIV8: first rising edge at `first`, then every `period` ps; period 0 stops it low.
  real f_direct = 0.0;  // Hz
  task div_set(input realtime first, input real period);
    disable div_run;
    div8_tb = 1'b0;
    f_direct = (period > 0.0) ? 1e12 / period : 0.0;
    if (period > 0.0)
      fork : div_run
        begin
          #(first - $realtime);
          forever begin
            div8_tb = 1'b1;
            #(period / 2.0);
            div8_tb = 1'b0;
            #(period / 2.0);
          end
        end
      join_none
  endtask

  // The model's OUT frequency, from its rising edges while `out_meas` is high.
  bit      out_meas = 1'b0;
  int      n_out = 0;
  realtime t_out_first, t_out_last;
  always @(posedge OUT)
    if (out_meas) begin
      if (n_out == 0) t_out_first = $realtime;
      t_out_last = $realtime;
      n_out++;
    end

  // Edges of the gated REF clock inside `direct` (R1: none in sleep or idle).
  int n_refclk = 0;
  always @(posedge direct.ref_clk) n_refclk++;

  // Checks.
  int    checks = 0, failures = 0;
  string case_name = "start";

  task check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // n REF rising edges, then T_IN.
  task cycles(input int n);
    repeat (n) @(posedge REF);
    #(T_IN);
  endtask

  // One test: TEST high for one REF cycle (or left high with hold), then DONE awaited; n_done is the
  // number of REF cycles from TEST's first sampled edge to DONE, -1 if DONE did not come.
  task run(input bit hold, output int n_done);
    TEST = 1'b1;
    n_done = -1;
    for (int n = 1; n <= DONE_MAX; n++) begin
      cycles(1);
      if (!hold) TEST = 1'b0;
      if (n == 1) check(done_o === 1'b0, "DONE low once the window opens");
      if (done_o === 1'b1) begin
        n_done = n;
        break;
      end
    end
  endtask

  // The count through SDO: twelve REF cycles with SHIFT high, MSB first, and the same again to
  // show that the index returns to the MSB.
  task read_count(output int value);
    int again;
    value = 0;
    again = 0;
    SHIFT = 1'b1;
    for (int i = 0; i < 24; i++) begin
      check(sdo_o === 1'b0 || sdo_o === 1'b1, "SDO known while shifting");
      if (i < 12) value = 2 * value + (sdo_o === 1'b1);
      else        again = 2 * again + (sdo_o === 1'b1);
      cycles(1);
    end
    SHIFT = 1'b0;
    check(again == value, $sformatf("second read %0d equals the first %0d", again, value));
  endtask

  // PASS at the limits lo and hi, read one REF cycle after they move.
  task pass_at(input int lo, input int hi, input bit want, input string what);
    LIM_LO = (lo < 0) ? 12'd0 : (lo > 4095) ? 12'd4095 : lo[11:0];
    LIM_HI = (hi < 0) ? 12'd0 : (hi > 4095) ? 12'd4095 : hi[11:0];
    cycles(1);
    check(pass_o === want, $sformatf("PASS %b at LIM_LO %0d, LIM_HI %0d (%s), want %b",
                                     pass_o, LIM_LO, LIM_HI, what, want));
  endtask

  // PASS against limits on each side of the count and of the expectation; both limits inclusive.
  task pass_cases(input int count, input real expected);
    int e;
    e = $rtoi(expected + 0.5);
    pass_at(e - 10, e + 10, 1'b1, "expectation inside");
    pass_at(e + 5, e + 20, 1'b0, "expectation under LIM_LO");
    pass_at(e - 20, e - 5, 1'b0, "expectation over LIM_HI");
    pass_at(count, 4094, 1'b1, "LIM_LO = count");
    pass_at(count + 1, 4094, 1'b0, "LIM_LO = count + 1");
    pass_at(0, count, 1'b1, "LIM_HI = count");
    pass_at(0, count - 1, 1'b0, "LIM_HI = count - 1");
    pass_at(count, count, 1'b1, "LIM_LO = LIM_HI = count");
  endtask

  // Tests whose count must be within 1 of f_div8 x 10.24 us; f_div8 from the model's OUT (over the
  // tests) or from the bench's DIV8. `windows` tests run back to back, each TEST in the REF cycle in
  // which DONE is seen; the last one's count is read and returned.
  task counted(input string name, input bit hold, input int windows, output int count);
    int  n_done;
    real f_div8, expected;
    case_name = name;
    LIM_LO = 12'd0;
    LIM_HI = 12'd4094;
    n_out = 0;
    out_meas = 1'b1;
    for (int w = 1; w <= windows; w++) begin
      run(hold, n_done);
      if (w < windows)
        check(n_done > WINDOW, $sformatf("DONE of window %0d after the window (after %0d REF cycles)",
                                         w, n_done));
    end
    out_meas = 1'b0;
    f_div8 = use_direct ? f_direct
           : (n_out > 1) ? (n_out - 1) / ((t_out_last - t_out_first) * 1e-12) / 8.0 : 0.0;
    expected = f_div8 * T_WIN;
    check(f_div8 >= F_DIV8_MIN && f_div8 <= F_DIV8_MAX,
          $sformatf("DIV8 %.4f MHz inside the datasheet's range", f_div8 * 1e-6));
    check(n_done > WINDOW, $sformatf("DONE after the window (after %0d REF cycles)", n_done));
    count = -1;
    if (n_done > WINDOW) begin
      read_count(count);
      check(count >= expected - 1.0 && count <= expected + 1.0,
            $sformatf("count %0d within 1 of %.2f", count, expected));
      check(count != COUNT_SAT, "count not saturated");
      pass_cases(count, expected);
    end
    $display("case %-22s DIV8 %10.4f MHz  count %5d  expected %9.2f  DONE after %5d REF cycles",
             name, f_div8 * 1e-6, count, expected, n_done);
  endtask

  // A test that must end with DONE and PASS low and no count shown: SDO stays low, and PASS stays
  // low with limits round every count.
  task no_count(input string name, input int done_min, input int done_max);
    int n_done, count;
    case_name = name;
    LIM_LO = 12'd0;
    LIM_HI = 12'd4095;
    run(1'b0, n_done);
    check(n_done >= done_min && n_done <= done_max,
          $sformatf("DONE after %0d REF cycles, within %0d to %0d", n_done, done_min, done_max));
    check(pass_o === 1'b0, "PASS low with limits 0 to 4095");
    if (n_done > 0) begin
      read_count(count);
      check(count == 0, $sformatf("SDO reads 0 (read %0d)", count));
      check(pass_o === 1'b0, "PASS still low");
    end
    $display("case %-22s no count: DONE after %0d REF cycles, PASS %b", name, n_done, pass_o);
  endtask

  // The model at (VCT, band), settled.
  task model_at(input real vct, input logic [3:0] band);
    use_direct = 1'b0;
    VCT = vct;
    B = band;
    cycles(50);
  endtask

  // The bench's DIV8 at f Hz, phase free, given time to clear the synchronisers.
  task direct_at(input real f);
    use_direct = 1'b1;
    div_set($realtime + 1000.0, 1e12 / f);
    cycles(10 + $rtoi(4.0 * 1e8 / f));
  endtask

  // Outputs all low at once: read 1 ps after the reset input moves.
  task outputs_low(input string what);
    #1;
    check(DONE_M === 1'b0 && PASS_M === 1'b0 && SDO_M === 1'b0,
          $sformatf("model's logic outputs %b%b%b low at once (%s)", DONE_M, PASS_M, SDO_M, what));
    check(DONE_D === 1'b0 && PASS_D === 1'b0 && SDO_D === 1'b0,
          $sformatf("direct logic outputs %b%b%b low at once (%s)", DONE_D, PASS_D, SDO_D, what));
  endtask

  // A held result with DONE, PASS and SDO high in both logics, for the reset cases.
  task result_high();
    int n, count;
    model_at(1.2, 4'b1111);
    run(1'b0, n);
    use_direct = 1'b1;
    run(1'b0, n);
    use_direct = 1'b0;
    LIM_LO = 12'd0;
    LIM_HI = 12'd4094;
    // Shift both until SDO is high: the counts here are over 1000, so some bit is set.
    SHIFT = 1'b1;
    for (int i = 0; i < 12 && SDO_M !== 1'b1; i++) cycles(1);
    SHIFT = 1'b0;
    use_direct = 1'b1;
    SHIFT = 1'b1;
    for (int i = 0; i < 12 && SDO_D !== 1'b1; i++) cycles(1);
    SHIFT = 1'b0;
    use_direct = 1'b0;
    check(DONE_M && PASS_M && SDO_M && DONE_D && PASS_D && SDO_D,
          "a held result shows DONE, PASS and SDO high before the reset");
  endtask

  // No DONE for n REF cycles: an aborted window does not complete.
  task quiet(input int n);
    bit seen;
    seen = 1'b0;
    for (int i = 0; i < n; i++) begin
      cycles(1);
      seen |= DONE_M | DONE_D;
    end
    check(!seen, $sformatf("no DONE within %0d REF cycles after the reset", n));
  endtask

  // Watchdog: the bench ends by itself well within this.
  initial begin
    #(20e9);
    $fatal(1, "selftest_tb: watchdog, the bench did not finish");
  end

  int  c1, c2, n;
  real e1;
  real s1_offsets[5] = '{-50.0, -1.0, 0.0, 1.0, 50.0};  // ps, DIV8 edge from the REF edge
  initial begin
    $timeformat(-9, 3, " ns", 12);
    // Power-up: EN from unknown to low (sleep), then EN, then RST_N; DIV8 running before the first
    // TEST. The model's prescaler is reset by EN falling, not by EN held low.
    EN = 1'b0;
    div_set(1000.0, 8000.0);
    cycles(5);
    EN = 1'b1;
    cycles(5);
    RST_N = 1'b1;
    cycles(100);
    check(DONE_M === 1'b0 && PASS_M === 1'b0 && SDO_M === 1'b0, "model's logic outputs low after reset");
    check(DONE_D === 1'b0 && PASS_D === 1'b0 && SDO_D === 1'b0, "direct logic outputs low after reset");

    // R1: no REF clock in idle once TEST has been seen low after reset.
    case_name = "idle_after_reset";
    n = n_refclk;
    cycles(200);
    check(n_refclk == n, "no gated REF edge in 200 idle cycles after reset");

    // Nominal windows at the macro's frequencies (the model).
    model_at(1.2, 4'b1111);  counted("nominal_top_band", 1'b0, 1, c1);
    model_at(0.6, 4'b1111);  counted("nominal_vct_0.6", 1'b0, 1, c1);
    model_at(0.3, 4'b1111);  counted("nominal_vct_0.3", 1'b0, 1, c1);
    model_at(1.2, 4'b0000);  counted("nominal_band_0000", 1'b0, 1, c1);
    model_at(0.6, 4'b0000);  counted("nominal_band_0000_0.6", 1'b0, 1, c1);


    // The datasheet's slowest and fastest DIV8, the bench's DIV8 on `direct`.
    direct_at(F_DIV8_MIN);  counted("slowest_1mhz", 1'b0, 1, c1);
    direct_at(F_DIV8_MAX);  counted("fastest_399mhz", 1'b0, 1, c1);

    // R1: the gated REF clock stops in idle after a test and its read, and runs during a test.
    case_name = "idle_after_test";
    n = n_refclk;
    cycles(200);
    check(n_refclk == n, "no gated REF edge in 200 idle cycles after a test");
    TEST = 1'b1;
    cycles(1);
    TEST = 1'b0;
    cycles(100);
    check(n_refclk - n >= 100, "the gated REF clock runs in a window");
    while (DONE_D !== 1'b1) cycles(1);
    cycles(5);

    // Saturation: 420 MHz would count 4300; the count stops at 4095, which is an error (PASS low).
    direct_at(420e6);
    case_name = "saturation_420mhz";
    run(1'b0, n);
    check(n > WINDOW, "DONE after the window");
    read_count(c1);
    check(c1 == COUNT_SAT, $sformatf("count saturated at 4095 (read %0d)", c1));
    pass_at(0, 4095, 1'b0, "saturated count, limits 0 to 4095");
    $display("case %-22s DIV8 %10.4f MHz  count %5d (saturated)", case_name, f_direct * 1e-6, c1);

    // R11: a DIV8 slower than the time-out allows ends with DONE, PASS low and no count.
    direct_at(150e3);
    no_count("too_slow_150khz", WINDOW, DONE_MAX);
    direct_at(125e6);
    counted("after_too_slow", 1'b0, 1, c1);

    // R11: DIV8 stopped (IBIAS under the model's threshold): ack never rises; DONE at the window's end.
    model_at(1.2, 4'b1111);
    IBIAS = 0.0;
    cycles(50);
    no_count("stopped", WINDOW, WINDOW + 4);
    IBIAS = 20e-6;
    model_at(1.2, 4'b1111);
    counted("after_stopped", 1'b0, 1, c1);

    // R11: DIV8 stops mid-window: ack stays high, the time-out ends the test; a test started while
    // ack is still high ends at once; once DIV8 runs again a test counts.
    case_name = "stop_mid_window";
    TEST = 1'b1;
    cycles(1);
    TEST = 1'b0;
    cycles(300);
    IBIAS = 0.0;
    n = 301;
    while (DONE_M !== 1'b1 && n <= DONE_MAX) begin
      cycles(1);
      n++;
    end
    check(n > WINDOW + 500 && n <= DONE_MAX, $sformatf("DONE by the time-out (after %0d REF cycles)", n));
    check(PASS_M === 1'b0, "PASS low after the time-out");
    LIM_LO = 12'd0;
    LIM_HI = 12'd4095;
    read_count(c1);
    check(c1 == 0 && PASS_M === 1'b0, $sformatf("no count shown after the time-out (read %0d)", c1));
    $display("case %-22s time-out: DONE after %0d REF cycles, PASS %b", case_name, n, PASS_M);
    no_count("stale_ack", 2, 4);
    IBIAS = 20e-6;
    model_at(1.2, 4'b1111);
    counted("after_time_out", 1'b0, 1, c1);

    // RST_N low with a result held and mid-window: outputs low at once, no stray DONE, a later test.
    case_name = "rst_held_result";
    result_high();
    #(3300.0);
    RST_N = 1'b0;
    outputs_low("RST_N low, result held");
    cycles(3);
    RST_N = 1'b1;
    cycles(10);
    case_name = "rst_mid_window";
    TEST = 1'b1;
    cycles(1);
    TEST = 1'b0;
    cycles(400);
    #(3300.0);
    RST_N = 1'b0;
    outputs_low("RST_N low mid-window");
    cycles(3);
    RST_N = 1'b1;
    quiet(DONE_MAX);
    counted("after_rst_mid_window", 1'b0, 1, c1);

    // EN low the same way; the model sleeps with it and wakes.
    case_name = "en_held_result";
    result_high();
    #(3300.0);
    EN = 1'b0;
    outputs_low("EN low, result held");
    cycles(3);
    EN = 1'b1;
    cycles(10);
    case_name = "en_mid_window";
    TEST = 1'b1;
    cycles(1);
    TEST = 1'b0;
    cycles(400);
    #(3300.0);
    EN = 1'b0;
    outputs_low("EN low mid-window");
    cycles(3);
    EN = 1'b1;
    quiet(DONE_MAX);
    counted("after_en_mid_window", 1'b0, 1, c1);

    // TEST held high: one window, the result held while TEST stays high, then a new test.
    model_at(0.6, 4'b1111);
    counted("test_held", 1'b1, 1, c1);
    case_name = "test_held";
    n = 0;
    for (int i = 0; i < 1500; i++) begin
      cycles(1);
      n += (DONE_M !== 1'b1);
    end
    check(n == 0, $sformatf("DONE stays high while TEST is held (low in %0d cycles)", n));
    read_count(c2);
    check(c2 == c1, $sformatf("the count held while TEST is high (%0d, first %0d)", c2, c1));
    TEST = 1'b0;
    cycles(2);
    counted("after_test_held", 1'b0, 1, c1);

    // Back-to-back windows: each TEST in the cycle that DONE is seen, at the model's top band at
    // VCT = 0.3 V and at the datasheet's slowest DIV8, where ack returns latest.
    model_at(0.3, 4'b1111);
    counted("back_to_back_3", 1'b0, 3, c1);
    direct_at(F_DIV8_MIN);
    counted("back_to_back_1mhz_3", 1'b0, 3, c1);
    // Read between the windows, the next TEST in the cycle after the read.
    counted("after_read_1mhz", 1'b0, 1, c1);

    // S1: the window closes within 50 ps of a DIV8 edge. DIV8 at 125 MHz has a rising edge 4 REF
    // cycles apart, so with one at REF edge + d the window's first and closing REF edges both have
    // a DIV8 edge d away.
    foreach (s1_offsets[i]) begin
      use_direct = 1'b1;
      @(posedge REF);
      div_set($realtime + 4.0 * T_REF + s1_offsets[i], 8000.0);
      // TEST sampled at REF edge + 4 cycles (the first test edge) is 3 cycles plus T_IN from here.
      cycles(3);
      counted($sformatf("s1_edge_%0dps", $rtoi(s1_offsets[i])), 1'b0, 1, c1);
    end

    // S2: two tests at different frequencies with no SHIFT between them; the second count is the
    // second frequency's. The first TEST stays high until after DONE, then is low for one REF cycle
    // only, so the REF side must see it low before its clock stops.
    model_at(1.2, 4'b1111);
    case_name = "s2_first";
    LIM_LO = 12'd0;
    LIM_HI = 12'd4094;
    n_out = 0;
    out_meas = 1'b1;
    run(1'b1, n);
    out_meas = 1'b0;
    e1 = (n_out - 1) / ((t_out_last - t_out_first) * 1e-12) / 8.0 * T_WIN;
    check(n > WINDOW, "first DONE after the window");
    VCT = 0.4;
    cycles(50);
    TEST = 1'b0;
    cycles(1);
    counted("s2_second", 1'b0, 1, c2);
    check(e1 - c2 > 100.0, $sformatf("the two frequencies' counts differ (%.1f, %0d)", e1, c2));

    // Sleep: no gated REF edge with EN low.
    case_name = "sleep";
    EN = 1'b0;
    n = n_refclk;
    cycles(200);
    check(n_refclk == n, "no gated REF edge in 200 cycles of sleep");
    EN = 1'b1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
