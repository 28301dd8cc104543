// Bench wrapper: rtl/adamod_dec inside ngspice's d_cosim (Icarus), packed into one input and
// one output vector, since d_cosim maps ports by position (first node = most significant bit).
//   din  = {rst_n, clk, therm[14:0]}      17 bits
//   dout = {code[3:0], y[8:0]}            13 bits
`timescale 1ns / 1ps
module adamod_dec_cosim (
    input  wire [16:0] din,
    output wire [12:0] dout
);
  adamod_dec #(.W(9)) dec (
      .clk  (din[15]),
      .rst_n(din[16]),
      .therm(din[14:0]),
      .code (dout[12:9]),
      .y    (dout[8:0])
  );
endmodule
