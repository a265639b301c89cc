// Capravo, real-number model: the analog macro's behaviour (capravo_vco) and the self-test logic
// (selftest, rtl/selftest.sv) under the macro's pins. Icarus: iverilog -g2012 -I <folder of
// capravo_params.svh> model/capravo.sv rtl/selftest.sv.
//
// Its parameters are in capravo_params.svh, on the include path: the model bench
// (python3 -m capravo.bench model) writes one for its corner from that corner's transistor run, and
// model/capravo_params.svh is the typical set (make model-params). The equations:
//
//   band current      I = IBIAS / 8 * (1 + B)                        (B = B[3:0], 0 to 15)
//   stage G_M         1 / G_M = 1 / (GI * I) + RS                    starving conductance in series with
//                                                                     the inverter stack's resistance
//   TG conductance    G_TG = G0 * ln(1 + exp((VCT - VT) / (2 NS UT)))     the EKV channel conductance of a
//                     MOS in triode, weak to strong inversion; NS a typical slope factor
//   floor pair        G_FL = GFI * I                                  a fixed share of the starving current
//   TG resistance     R_TG = 1 / (G_TG + G_FL)
//   frequency         f = G_M / (2 N C_T (1 + G_M R_TG)),  N = 3
//                     so the period 2 N C_T (1 / G_M + R_TG) is linear in R_TG; at VCT = VDD it gives
//                     the band law f = 1 / (1/fs + 1/(a I)), a = GI / (2 N C_T)
//   duty of OUT       D = D0 + D1 v + D2 v^2 (percent), v = VDT / VDD, fitted at the frequency DUTY_F
//   start-up          t_su = SU_T0 + SU_K / f: EN rising to the end of the first period within 1 % of
//                     the final one (a bias settling time plus SU_K periods)
//   sleep             EN low: OUT and DIV8 low, the prescaler reset; IBIAS under IBIAS_STOP: the ring
//                     stops with OUT low and the prescaler holds its state
//   DIV8              OUT / 8: a three-stage ripple divider on OUT's rising edges
`timescale 1ps/1fs

module capravo_vco (
  input  logic       EN,
  input  real        IBIAS,
  input  real        VCT,
  input  real        VDT,
  input  logic [3:0] B,
  output logic       OUT,
  output logic       DIV8
);
`include "capravo_params.svh"

  localparam int  N      = 3;           // ring stages
  localparam real K_Q    = 8.617333e-5; // Boltzmann's constant over the electron charge, V/K
  localparam real UT     = K_Q * (TEMP_C + 273.15);

  // ln(1 + e^x), without overflow
  function automatic real softplus(input real x);
    softplus = (x > 40.0) ? x : $ln(1.0 + $exp(x));
  endfunction

  function automatic real band_current(input real ibias, input logic [3:0] band);
    band_current = ibias / 8.0 * (1.0 + band);
  endfunction

  function automatic real g_m(input real i);
    g_m = 1.0 / (1.0 / (GI * i) + RS);
  endfunction

  function automatic real g_tg(input real vct);
    g_tg = G0 * softplus((vct - VT) / (2.0 * NS * UT));
  endfunction

  // f(VCT, band) in Hz
  function automatic real frequency(input real vct, input real ibias, input logic [3:0] band);
    real i, gm, r_tg;
    i = band_current(ibias, band);
    gm = g_m(i);
    r_tg = 1.0 / (g_tg(vct) + GFI * i);
    frequency = gm / (2.0 * N * C_T * (1.0 + gm * r_tg));
  endfunction

  // duty of OUT in percent, held inside 1 to 99 % so that both phases exist
  function automatic real duty(input real vdt);
    real v, d;
    v = vdt / VDD;
    d = D0 + D1 * v + D2 * v * v;
    duty = (d < 1.0) ? 1.0 : (d > 99.0) ? 99.0 : d;
  endfunction

  function automatic real startup(input real f);
    startup = SU_T0 + SU_K / f;
  endfunction

  // The present operating point, for benches: f_hz, duty_pct and startup_s follow the inputs.
  real  f_hz, duty_pct, startup_s;
  logic awake;
  always @* begin
    f_hz      = frequency(VCT, IBIAS, B);
    duty_pct  = duty(VDT);
    startup_s = startup(f_hz);
    awake     = EN && (IBIAS >= IBIAS_STOP);
  end

  // The ring: from EN (or IBIAS) rising, the first whole period ends t_su later; each period takes
  // the inputs as they stand at its rising edge.
  real period_ps, high_ps, first_ps;
  initial OUT = 1'b0;
  always begin : ring
    wait (awake === 1'b1);
    fork : run
      begin
        period_ps = 1e12 / f_hz;
        first_ps = 1e12 * startup_s - period_ps;
        if (first_ps > 0.0) #(first_ps);
        forever begin
          period_ps = 1e12 / f_hz;
          high_ps = period_ps * duty_pct / 100.0;
          OUT = 1'b1;
          #(high_ps);
          OUT = 1'b0;
          #(period_ps - high_ps);
        end
      end
      wait (awake !== 1'b1);
    join_any
    disable run;
    OUT = 1'b0;
  end

  // The prescaler: reset by EN low, counts OUT's rising edges, DIV8 its third stage.
  logic [2:0] stage = 3'd0;
  always_ff @(posedge OUT or negedge EN)
    if (!EN) stage <= 3'd0;
    else     stage <= stage + 3'd1;
  assign DIV8 = stage[2];
endmodule

module capravo (
  input  logic        EN,
  input  real         IBIAS,
  input  real         VCT,
  input  real         VDT,
  input  logic [3:0]  B,
  output logic        OUT,
  output logic        DIV8,
  input  logic        REF, RST_N, TEST, SHIFT,
  input  logic [11:0] LIM_LO, LIM_HI,
  output logic        DONE, PASS, SDO
);
  capravo_vco vco (.EN(EN), .IBIAS(IBIAS), .VCT(VCT), .VDT(VDT), .B(B), .OUT(OUT), .DIV8(DIV8));
  selftest logic_i (.EN(EN), .REF(REF), .DIV8(DIV8), .RST_N(RST_N), .TEST(TEST), .SHIFT(SHIFT),
                    .LIM_LO(LIM_LO), .LIM_HI(LIM_HI), .DONE(DONE), .PASS(PASS), .SDO(SDO));
endmodule
