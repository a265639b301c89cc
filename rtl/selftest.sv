// Capravo frequency self-test: counts DIV8 over 1024 REF cycles (10.24 us at 100 MHz), compares the
// count with LIM_LO and LIM_HI (inclusive) and shifts it out on SDO, MSB first.
//
// Use (all on REF, whose TEST, SHIFT, LIM_LO and LIM_HI are synchronous):
//   TEST high starts one window if TEST has been seen low since reset or the last test's last edge;
//   DONE rises 1025 REF cycles after that edge plus the return of ack (at most the 512-cycle time-out).
//   PASS = DONE, no error, count not saturated, LIM_LO <= count <= LIM_HI.
//   With DONE high, SDO shows count bit 11; each REF rise with SHIFT high moves it one bit down, and
//   after bit 0 back to bit 11. With an error SDO and PASS stay low: the count is not taken.
//   Errors: ack stale at the window's start, ack not risen by its end, ack not fallen 512 REF cycles
//   after it (DIV8 stopped or slower than the datasheet's slowest). A count of 4095 is saturation.
// Two clock domains: REF (gated, runs only in a test, a shift, or until TEST is seen low) and DIV8
// (runs whenever EN is high, so no REF-timed gate can cut one of its pulses). A four-phase req/ack
// crosses them: req is the window itself, ack its copy through two DIV8 flip-flops and the counter's
// enable; the REF side reads ack through two flip-flops and takes the count only after ack has fallen.
`timescale 1ns/1ps

module selftest (
  input  logic        EN, REF, DIV8, RST_N, TEST, SHIFT,
  input  logic [11:0] LIM_LO, LIM_HI,
  output logic        DONE, PASS, SDO
);

  // The REF-domain counter c serves the window, the time-out, the shift index and the result flags
  // in turn, so that the logic stays within 32 flip-flops (R10: their leakage counts in the
  // power-down row). Its bits by phase:
  //   window (req high)           c counts the 1024 REF cycles, 0 to 1023
  //   wait   (req low, c[WAIT])   c[8:0] times the wait for ack to fall, 512 cycles
  //   idle   (req low, !c[WAIT])  c[IDX_MSB:0] shift index, c[DONE_B], c[ERR], c[ARMED]
  localparam int WAIT    = 9;  // waiting for ack to fall after the window
  localparam int ARMED   = 6;  // TEST seen low since the last test or reset
  localparam int ERR     = 5;  // the test ended without a count
  localparam int DONE_B  = 4;  // a result is held
  localparam int IDX_MSB = 3;  // c[3:0]: shift index, 0 selects count bit 11
  localparam logic [9:0] C_LAST     = 10'd1023;  // the window's last cycle; the time-out's too
  localparam logic [9:0] C_ACK_IDLE = 10'd1;     // here ack_r shows ack as req rose
  localparam logic [9:0] C_WAIT0    = 10'd1 << WAIT;
  localparam logic [9:0] C_DONE_OK  = 10'd1 << DONE_B;
  localparam logic [9:0] C_DONE_ERR = (10'd1 << DONE_B) | (10'd1 << ERR);
  localparam logic [9:0] C_ARMED    = 10'd1 << ARMED;
  localparam logic [3:0] IDX_LAST   = 4'd11;
  localparam logic [11:0] COUNT_SAT = 12'd4095;

  logic       ref_in, ref_clk, ref_gate, div_clk, arst_n;
  logic [1:0] ref_rst, div_rst;
  logic       req, ack_r1, ack_r;
  logic [9:0] c;
  logic       req_s, ack, ack_d;
  logic [11:0] count;
  logic [9:0] armed_now;
  logic       busy, valid;

  // Reset: asserted at once by EN or RST_N low, released through two flip-flops in each domain.
  assign arst_n = EN & RST_N;

  // Clock entry. REF passes one gate with EN, its only load, then one clock gate; DIV8 passes a gate
  // with EN. The flow gets the kit's cells; other simulators their function.
  assign ref_gate = TEST | SHIFT | busy;
`ifdef SYNTHESIS
  (* keep *) sg13g2_and2_1 u_ref_en (.A(REF), .B(EN), .X(ref_in));
  (* keep *) sg13g2_lgcp_1 u_ref_cg (.CLK(ref_in), .GATE(ref_gate), .GCLK(ref_clk));
  (* keep *) sg13g2_and2_1 u_div_en (.A(DIV8), .B(EN), .X(div_clk));
`else
  logic ref_gate_l;
  assign ref_in = REF & EN;
  always_latch if (!ref_in) ref_gate_l = ref_gate;
  assign ref_clk = ref_in & ref_gate_l;
  assign div_clk = DIV8 & EN;
`endif

  // REF domain.
  always_ff @(posedge ref_clk or negedge arst_n)
    if (!arst_n) ref_rst <= 2'b00;
    else         ref_rst <= {ref_rst[0], 1'b1};

  always_ff @(posedge ref_clk or negedge ref_rst[1])
    if (!ref_rst[1]) {ack_r, ack_r1} <= 2'b00;
    else             {ack_r, ack_r1} <= {ack_r1, ack};

  // A test ends armed if TEST is already low, so that the next TEST may follow DONE at once.
  assign armed_now = TEST ? '0 : C_ARMED;

  always_ff @(posedge ref_clk or negedge ref_rst[1])
    if (!ref_rst[1]) begin
      req <= 1'b0;
      c   <= '0;
    end else if (req) begin
      // Window. ack must be low as it opens (a handshake left over from a time-out) and high
      // before it closes (DIV8 running); otherwise no count was made.
      if ((c == C_ACK_IDLE && ack_r) || (c == C_LAST && !ack_r)) begin
        req <= 1'b0;
        c   <= C_DONE_ERR | armed_now;
      end else if (c == C_LAST) begin
        req <= 1'b0;
        c   <= C_WAIT0;
      end else begin
        c <= c + 1'b1;
      end
    end else if (c[WAIT]) begin
      // Wait for ack to fall: then the count has stopped.
      if (!ack_r)            c <= C_DONE_OK | armed_now;
      else if (c == C_LAST)  c <= C_DONE_ERR | armed_now;
      else                   c <= c + 1'b1;
    end else if (c[ARMED] && TEST) begin
      req <= 1'b1;
      c   <= '0;
    end else begin
      if (!TEST) c[ARMED] <= 1'b1;
      if (SHIFT && c[DONE_B])
        c[IDX_MSB:0] <= (c[IDX_MSB:0] == IDX_LAST) ? 4'd0 : c[IDX_MSB:0] + 1'b1;
    end

  // The REF clock runs until TEST has been seen low after a test (S2), and from reset until then.
  assign busy = req | c[WAIT] | !c[ARMED];

  // DIV8 domain.
  always_ff @(posedge div_clk or negedge arst_n)
    if (!arst_n) div_rst <= 2'b00;
    else         div_rst <= {div_rst[0], 1'b1};

  always_ff @(posedge div_clk or negedge div_rst[1])
    if (!div_rst[1]) begin
      {ack_d, ack, req_s} <= 3'b000;
      count <= '0;
    end else begin
      {ack_d, ack, req_s} <= {ack, req_s, req};
      // The synchronised rise of req clears the count; its own edge is the window's first.
      if (ack && !ack_d)                 count <= 12'd1;
      else if (ack && count != COUNT_SAT) count <= count + 1'b1;
    end

  // Outputs. The count stands still once ack has fallen, which the REF side waits for.
  assign DONE  = !req && !c[WAIT] && c[DONE_B];
  assign valid = DONE && !c[ERR];
  assign PASS  = valid && count != COUNT_SAT && count >= LIM_LO && count <= LIM_HI;
  assign SDO   = valid && count[IDX_LAST - c[IDX_MSB:0]];

endmodule
