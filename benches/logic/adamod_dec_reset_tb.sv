// adamod_dec_reset_tb: reset test of the decoder (rtl/adamod_dec.sv) in Icarus.
//
// What an SoC may do at power-up: clk, rst_n and the thermometer code start unknown (x,
// and z on half of the code's bits); rst_n is pulled low while the clock is still unknown
// (the reset is asynchronous), then the clock runs with the code still unknown, for +r1=N
// cycles in all; the code becomes known one cycle before rst_n is
// released, 5 ns after a CLK rise; the decoder then runs on +k1=N words of the vectors file
// (+vectors=FILE, the self-checking bench's format; only the words are used).  A second
// reset, pulled low in mid-cycle with the code going unknown again for +r2=N cycles, is
// followed by +k2=N more words.
//
// From the moment rst_n first falls to the end, every output bit (code and y) is sampled
// eight times a cycle; "unknown_outputs = N" counts the samples of bits that are x or z.
// It also prints the cycles and samples that it ran.  A missing, short or garbled vectors
// file, or missing sizes, stop it with $fatal (exit status 1).
`timescale 1ns / 1ps
module adamod_dec_reset_tb;
  localparam real T = 781.25;
  localparam int W = 9;

  logic clk, rst_n;
  logic [14:0] therm;
  logic [3:0] code;
  logic signed [W-1:0] y;

  adamod_dec #(.W(W)) dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code), .y(y));

  integer fd, got, ncycles, r1, k1, r2, k2, i, j, wd, rst, mc, my, ec, ey, src;
  integer unknown, samples, cycles, shown;
  logic sampling;
  string vfile;
  logic [14:0] words[0:4095];

  // Samples of unknown bits at this instant.
  task automatic sample();
    if (sampling) begin
      samples = samples + 1;
      for (int b = 0; b < 4; b++) if (code[b] !== 1'b0 && code[b] !== 1'b1) unknown = unknown + 1;
      for (int b = 0; b < W; b++) if (y[b] !== 1'b0 && y[b] !== 1'b1) unknown = unknown + 1;
      if ((^{code, y} === 1'bx) && shown < 10) begin
        shown = shown + 1;
        $display("unknown output at %0t ns: code %b y %b (rst_n %b therm %b)", $time, code, y, rst_n, therm);
      end
    end
  endtask

  // One clock cycle: CLK rises, the code changes 10 ns later (the comparators fire on
  // PHI1D), rst_n is released 5 ns after the rise or pulled low 200 ns after it, CLK falls
  // at T/2.  Eight samples, 1 ns after each eighth of the cycle.
  task automatic cycle(input logic [14:0] w, input integer rst_action);
    // rst_action: 0 leave rst_n, 1 release it (5 ns), 2 pull it low (200 ns)
    real t;
    t = 0.0;
    clk = 1'b1;
    #1; t = 1.0; sample();
    #4; t = 5.0;
    if (rst_action == 1) rst_n = 1'b1;
    #5; t = 10.0;
    therm = w;
    for (int m = 1; m < 8; m++) begin
      if (rst_action == 2 && t < 200.0 && m * T / 8 + 1.0 > 200.0) begin
        #(200.0 - t); t = 200.0;
        rst_n = 1'b0;
        sampling = 1'b1;
      end
      if (m == 4) begin
        #(T / 2 - t); t = T / 2;
        clk = 1'b0;
      end
      #(m * T / 8 + 1.0 - t); t = m * T / 8 + 1.0;
      sample();
    end
    #(T - t);
    cycles = cycles + (sampling ? 1 : 0);
  endtask

  task automatic fail_input(input string why);
    $display("reset_tb: %s: %s", vfile, why);
    $fatal(1, "reset_tb: the vectors file or the test's sizes are missing, short or garbled");
  endtask

  initial begin
    unknown = 0; samples = 0; cycles = 0; shown = 0; sampling = 1'b0;
    clk = 1'bx; rst_n = 1'bx; therm = {8'bxxxxxxxx, 7'bzzzzzzz};
    if (!$value$plusargs("vectors=%s", vfile)) $fatal(1, "reset_tb: no +vectors=FILE");
    if (!$value$plusargs("r1=%d", r1) || !$value$plusargs("k1=%d", k1) ||
        !$value$plusargs("r2=%d", r2) || !$value$plusargs("k2=%d", k2))
      fail_input("no +r1, +k1, +r2, +k2");
    if (r1 < 1 || r2 < 1 || k1 < 1 || k2 < 1 || k1 + k2 > 4096) fail_input("sizes out of range");
    fd = $fopen(vfile, "r");
    if (fd == 0) fail_input("cannot open");
    got = $fscanf(fd, "%d\n", ncycles);
    if (got != 1 || ncycles < k1 + k2) fail_input("fewer cycles than the test needs");
    for (i = 0; i < k1 + k2; i = i + 1) begin
      got = $fscanf(fd, "%h %d %d %d %d %d %d\n", wd, rst, mc, my, ec, ey, src);
      if (got != 7 || ^wd === 1'bx || wd < 0 || wd > 16'h7fff) fail_input("a short or garbled line");
      words[i] = wd[14:0];
    end
    $fclose(fd);

    // Power-up: everything unknown, the clock too, for one period and 200 ns; then rst_n
    // is pulled low with the clock still unknown (no edge yet: a register without a reset
    // stays x), and sampling starts.  Then the clock runs, the code still unknown.
    #(T + 200.0);
    rst_n = 1'b0;
    sampling = 1'b1;
    for (j = 0; j < 5; j = j + 1) begin
      #1; sample();
      #(T / 8 - 1.0);
    end
    #(T - 200.0 - 5 * T / 8);
    cycles = cycles + 1;
    for (j = 1; j < r1; j = j + 1) cycle(15'bx, 0);
    cycle(words[0], 0);                       // the code is known a cycle before the release
    cycle(words[0], 1);
    for (i = 1; i < k1; i = i + 1) cycle(words[i], 0);
    // The second reset, in mid-run, with the code going unknown.
    cycle(words[k1 - 1], 2);
    for (j = 1; j < r2; j = j + 1) cycle(15'bx, 0);
    cycle(words[k1], 0);
    cycle(words[k1], 1);
    for (i = k1 + 1; i < k1 + k2; i = i + 1) cycle(words[i], 0);

    $display("reset_cycles = %0d", cycles);
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
