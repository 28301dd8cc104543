// adamod_dec_tb: self-checking bench of the decoder (rtl/adamod_dec.sv), cycle by cycle.
//
// It computes nothing itself: benches/logic/run.py writes each cycle's input and both of
// its expected outputs, computed in Python from design/levels/levels.json (never from the
// RTL or its look-up table), to the vectors file (+vectors=FILE):
//   line 1:     the number of cycles C
//   C lines:    therm rst mid_code mid_y end_code end_y src
//               therm    the 15-bit thermometer word, hex (bit i = comparator i)
//               rst      1: rst_n is pulled low 100 ns after CLK rises in this cycle
//               mid_*    the outputs expected 150 ns after CLK rises (before the fall)
//               end_*    the outputs expected 20 ns after CLK falls (after the sample)
//               src      where the word comes from: 0 hand-written words and resets,
//                        1 the loop model, 2 the sweep of every word
// Timing as in the modulator (the ADAMOD architecture, Timing): CLK at 781.25 ns, high for
// the first half; the word changes 10 ns after CLK rises, as the comparators fire on PHI1D,
// and holds until the next cycle; the decoder takes it on CLK's fall.  A held rst_n is
// released 5 ns after CLK rises in the first cycle whose rst is 0.
//
// Prints "failures = N": every output check that did not match (x and z never match),
// plus two for each cycle of the file that was not checked, plus one for a garbled file;
// and the mismatches of each source (failures_hand, failures_model, failures_sweep).  A missing, short or garbled
// vectors file prints the count and stops with $fatal (exit status 1).
`timescale 1ns / 1ps
module adamod_dec_tb;
  localparam real T = 781.25;
  localparam int W = 9;

  logic clk = 1'b0, rst_n = 1'b1;
  logic [14:0] therm = '0;
  logic [3:0] code;
  logic signed [W-1:0] y;

  adamod_dec #(.W(W)) dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code), .y(y));

  integer fd, got, ncycles, k, failures, checks, shown, rst, mc, my, ec, ey, src, extra;
  integer by_src[0:2];
  integer wd;
  string vfile;

  task automatic check(input string when, input integer cyc, input integer c, input integer yv);
    checks = checks + 1;
    if (code !== c[3:0] || y !== yv[W-1:0]) begin
      failures = failures + 1;
      by_src[src] = by_src[src] + 1;
      if (shown < 20) begin
        shown = shown + 1;
        $display("mismatch: cycle %0d %s: therm %h: code %b y %b, expected code %0d y %0d",
                 cyc, when, therm, code, y, c, yv);
      end
    end
  endtask

  task automatic stop_garbled(input string why);
    failures = failures + 2 * (ncycles - k) + 1;
    $display("logic_tb: %s: %s at cycle %0d of %0d", vfile, why, k, ncycles);
    $display("failures = %0d", failures);
    $fatal(1, "logic_tb: the vectors file is missing, short or garbled");
  endtask

  initial begin
    failures = 0; checks = 0; shown = 0; k = 0; ncycles = 0; src = 0;
    by_src[0] = 0; by_src[1] = 0; by_src[2] = 0;
    if (!$value$plusargs("vectors=%s", vfile)) $fatal(1, "logic_tb: no +vectors=FILE");
    fd = $fopen(vfile, "r");
    if (fd == 0) stop_garbled("cannot open");
    got = $fscanf(fd, "%d\n", ncycles);
    if (got != 1 || ncycles < 1) stop_garbled("no cycle count");
    for (k = 0; k < ncycles; k = k + 1) begin
      got = $fscanf(fd, "%h %d %d %d %d %d %d\n", wd, rst, mc, my, ec, ey, src);
      if (got != 7) stop_garbled("a short or garbled line");
      if (^{wd, rst, mc, my, ec, ey, src} === 1'bx) stop_garbled("an x or z in a line");
      if (src < 0 || src > 2) stop_garbled("a source out of range");
      if (wd < 0 || wd > 16'h7fff || (rst != 0 && rst != 1) || mc < 0 || mc > 15 || ec < 0 || ec > 15
          || my < -(1 << (W - 1)) || my >= (1 << (W - 1)) || ey < -(1 << (W - 1)) || ey >= (1 << (W - 1)))
        stop_garbled("a value out of range");
      // CLK rises: the cycle starts.
      clk = 1'b1;
      #5;
      if (rst == 0) rst_n = 1'b1;
      #5;
      therm = wd[14:0];
      #90;
      if (rst == 1) rst_n = 1'b0;
      #50;
      check("before the fall", k, mc, my);
      #(T / 2 - 150.0);
      clk = 1'b0;
      #20;
      check("after the fall", k, ec, ey);
      #(T / 2 - 20.0);
    end
    extra = $fscanf(fd, "%h", wd);
    if (extra == 1) begin
      $display("logic_tb: %s: more lines than its count of %0d cycles", vfile, ncycles);
      $display("failures = %0d", failures + 1);
      $fatal(1, "logic_tb: the vectors file is garbled");
    end
    $fclose(fd);
    $display("cycles = %0d", ncycles);
    $display("checks = %0d", checks);
    $display("failures_hand = %0d", by_src[0]);
    $display("failures_model = %0d", by_src[1]);
    $display("failures_sweep = %0d", by_src[2]);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
