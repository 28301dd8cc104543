// adamod_dec: ADAMOD's output decoder.  Samples the quantizer's thermometer code T on the
// FALLING edge of clk (the comparators' SR latches hold T through PHI2, which that edge
// falls in), corrects bubbles, turns the ones into a 4-bit code and looks up the
// linearised output y = N L_code (-N..+N) in the table generated from the levels table.
//
// Bubble correction by counting ones: code = the number of ones of T.  A lone 0 among
// 1s or a lone 1 among 0s moves the count by one at most, to the level next to the
// transition, never to a far code as a transition (priority) encoder would; the count is
// also what the DAC elements driven by the same T feed back where neighbouring elements
// are near-equal, and what the loop model writes.
//
// rst_n (active low, asynchronous) clears code to 0 and y to 0 (mid-scale, no level).
module adamod_dec #(
    parameter int W = 9          // y width: holds -N..+N (N = 139 needs 9 bits)
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [14:0]         therm,
    output logic [3:0]          code,
    output logic signed [W-1:0] y
);
  `include "adamod_lut.svh"

  // Ones count of the 15 bits: a sum of 1-bit terms, widened to 4 bits.
  function automatic logic [3:0] ones(input logic [14:0] t);
    logic [3:0] c;
    c = 4'd0;
    for (int i = 0; i < 15; i++) c = c + {3'b000, t[i]};
    return c;
  endfunction

  logic [3:0] count;
  assign count = ones(therm);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 4'd0;
      y    <= '0;
    end else begin
      code <= count;
      y    <= lut(count);
    end
  end

  // synthesis translate_off
  initial if (LUT_N > (1 << (W - 1)) - 1) $fatal(1, "adamod_dec: W = %0d cannot hold N = %0d", W, LUT_N);
  // synthesis translate_on
endmodule
