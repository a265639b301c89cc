// A behavioural stand-in for the self-test logic, written for tests/test_model.py: it counts DIV8's
// rising edges while its window of 1024 REF periods is open, with the pins and the use of
// rtl/selftest.sv (TEST starts a window once TEST has been low; DONE; SDO shows count bit 11 and each
// REF rise with SHIFT high moves it one bit down). `SLIP` plants a slip for the tests: 1, the count
// is two high; 2, it shifts out LSB first.
`timescale 1ns/1ps

module selftest (
  input  logic        EN, REF, DIV8, RST_N, TEST, SHIFT,
  input  logic [11:0] LIM_LO, LIM_HI,
  output logic        DONE, PASS, SDO
);
`ifndef SLIP
`define SLIP 0
`endif
  int refs, index;
  logic armed = 1'b0, window = 1'b0;
  logic [11:0] count = '0;
  initial DONE = 1'b0;

  always @(posedge REF or negedge RST_N)
    if (!RST_N) begin
      armed <= 1'b0;
      window <= 1'b0;
      DONE <= 1'b0;
      index <= 0;
    end else begin
      if (!TEST) armed <= 1'b1;
      if (window) begin
        refs <= refs + 1;
        if (refs == 1023) begin
          window <= 1'b0;
          DONE <= 1'b1;
        end
      end else if (armed && TEST) begin
        window <= 1'b1;
        armed <= 1'b0;
        DONE <= 1'b0;
        refs <= 0;
        count = (`SLIP == 1) ? 12'd2 : 12'd0;
        index <= 0;
      end else if (DONE && SHIFT) begin
        index <= (index == 11) ? 0 : index + 1;
      end
    end

  always @(posedge DIV8) if (window) count = count + 1'b1;

  assign PASS = DONE && count >= LIM_LO && count <= LIM_HI;
  assign SDO = DONE && ((`SLIP == 2) ? count[index] : count[11 - index]);
endmodule
