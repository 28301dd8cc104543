// ADAMOD real-number loop model (architecture, section Signal flow).
//
//   V1[n+1] = g1 V1[n] + c1 1/2 (X[n] - Y1[n])
//   V2[n+1] = g2 V2[n] + c2 2k (X[n] + V1[n] - Y2[n])
//   T_i[n]  = (V2[n]/k > t_i + o_i),  i = 0..14       (15 comparators, thermometer code)
//   Ym[n]   = sum_i w_m,i (2 T_i[n] - 1),  m = 1, 2    (each DAC driven by the thermometer code)
//
// V1, V2, X and Y are differential, in units of FS = VREFP - VREFN.  t_i are the ladder
// thresholds (the table's t_(i+1), or measured ones), o_i the comparator offsets, both in
// units of V2/k; w_m,i = C_i / sum C of DAC m, so that with the drawn counts
// Ym = L_j for a code with j ones.  g1, g2 are the integrators' leak (1 for infinite OTA
// gain), c1, c2 their coefficients relative to the table's 1/2 and 2k (capacitor ratios,
// finite gain and settling; 1 when ideal).  The input is a DC level d plus a sine
// (amplitude A, bin b of the record, start phase ph in radians at the first kept sample)
// plus white Gaussian noise of standard deviation sigma per sample (input-referred
// thermal noise).  Records that differ only in ph sample the same tone at other instants:
// the quantization noise estimator (measure/qgain.py) averages over them.
//
// Every record is read from the parameter file (+params=FILE) and its codes written to
// +out=FILE: one line per record, "<code per sample as one hex digit> <peak |V2/k|>",
// where the code is the number of ones of T (what the decoder's ones count gives).  With
// +therm=FILE the thermometer code itself is written too, one line per record of one
// 4-digit hex word T[14:0] per sample (bit i is comparator i; bubbles where the offsets
// break the thresholds' order); with +v2=FILE, V2/k at each decision (one line per record,
// space separated).  A missing or garbled parameter file stops the run with
// $fatal.
//
// Parameter file: the number of records, then per record (whitespace separated):
//   nsamp nwarm d A b ph seed sigma k g1 g2 c1 c2   t[15]   o[15]   w1[15]   w2[15]
`timescale 1ns/1ps
module adamod_loop;
  localparam int M = 15;
  real t[0:M-1], o[0:M-1], w1[0:M-1], w2[0:M-1];
  real th[0:M-1], y1c[0:M], y2c[0:M];   // effective thresholds; DAC outputs of codes with j ones
  integer lo, hi, mid;
  bit sorted;
  bit [14:0] therm;
  bit [63:0] cbuf;                      // 16 codes, written at once (a write a sample is slow)
  real dc, amp, ph, sigma, k, g1, g2, c1, c2, x, v1, v2, v1n, y1, y2, peak, v2k;
  integer nsamp, nwarm, bin, seed, nrec, r, n, i, ones, fin, fout, ftherm, fv2, got;
  string pfile, ofile, tfile, vfile;
  localparam real TWO_PI = 6.283185307179586;

  // Reads one real; a short or garbled file is fatal, never a silent zero.
  task automatic rd(output real v);
    got = $fscanf(fin, "%f", v);
    if (got != 1) $fatal(1, "adamod_loop: %s: garbled or short parameter file", pfile);
  endtask
  task automatic rdi(output integer v);
    got = $fscanf(fin, "%d", v);
    if (got != 1) $fatal(1, "adamod_loop: %s: garbled or short parameter file", pfile);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "adamod_loop: no +params=FILE");
    if (!$value$plusargs("out=%s", ofile)) $fatal(1, "adamod_loop: no +out=FILE");
    fin = $fopen(pfile, "r");
    if (fin == 0) $fatal(1, "adamod_loop: cannot open %s", pfile);
    fout = $fopen(ofile, "w");
    if (fout == 0) $fatal(1, "adamod_loop: cannot write %s", ofile);
    ftherm = 0;
    if ($value$plusargs("therm=%s", tfile)) begin
      ftherm = $fopen(tfile, "w");
      if (ftherm == 0) $fatal(1, "adamod_loop: cannot write %s", tfile);
    end
    fv2 = 0;
    if ($value$plusargs("v2=%s", vfile)) begin
      fv2 = $fopen(vfile, "w");
      if (fv2 == 0) $fatal(1, "adamod_loop: cannot write %s", vfile);
    end
    rdi(nrec);
    if (nrec < 1) $fatal(1, "adamod_loop: %s: no records", pfile);
    for (r = 0; r < nrec; r = r + 1) begin
      rdi(nsamp); rdi(nwarm); rd(dc); rd(amp); rdi(bin); rd(ph); rdi(seed); rd(sigma); rd(k);
      rd(g1); rd(g2); rd(c1); rd(c2);
      if (nsamp < 1 || nwarm < 0 || k <= 0.0)
        $fatal(1, "adamod_loop: record %0d: bad sizes (nsamp >= 1, nwarm >= 0, k > 0)", r);
      for (i = 0; i < M; i = i + 1) rd(t[i]);
      for (i = 0; i < M; i = i + 1) rd(o[i]);
      for (i = 0; i < M; i = i + 1) rd(w1[i]);
      for (i = 0; i < M; i = i + 1) rd(w2[i]);
      // Thresholds in order (offsets far below the spacing): the ones are i < j, so a
      // binary search and the DAC outputs of the j-ones codes give the exact same answer
      // as the 15 comparisons below, which run whenever the order is broken (bubbles).
      sorted = 1;
      for (i = 0; i < M; i = i + 1) begin
        th[i] = t[i] + o[i];
        if (i > 0 && th[i] <= th[i-1]) sorted = 0;
      end
      for (i = 0; i <= M; i = i + 1) begin
        y1c[i] = 0.0; y2c[i] = 0.0;
        for (n = 0; n < M; n = n + 1) begin
          y1c[i] = y1c[i] + ((n < i) ? w1[n] : -w1[n]);
          y2c[i] = y2c[i] + ((n < i) ? w2[n] : -w2[n]);
        end
      end
      v1 = 0.0; v2 = 0.0; peak = 0.0;
      for (n = -nwarm; n < nsamp; n = n + 1) begin
        // quantizer on the held V2, and both DACs driven by its thermometer code
        v2k = v2 / k;
        if (sorted && ftherm == 0) begin
          // four comparisons: the count of thresholds below v2k (th[15] taken as +inf)
          ones = 0;
          if (v2k > th[7]) ones = 8;
          if (v2k > th[ones + 3]) ones = ones + 4;
          if (v2k > th[ones + 1]) ones = ones + 2;
          if (ones < M && v2k > th[ones]) ones = ones + 1;
          y1 = y1c[ones]; y2 = y2c[ones];
        end else begin
          ones = 0; y1 = 0.0; y2 = 0.0;
          for (i = 0; i < M; i = i + 1) begin
            therm[i] = (v2k > th[i]);
            if (therm[i]) begin
              ones = ones + 1; y1 = y1 + w1[i]; y2 = y2 + w2[i];
            end else begin
              y1 = y1 - w1[i]; y2 = y2 - w2[i];
            end
          end
        end
        x = dc + amp * $sin(TWO_PI * bin * n / nsamp + ph);
        if (sigma > 0.0) x = x + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (n >= 0) begin
          cbuf = {cbuf[59:0], ones[3:0]};
          if (n % 16 == 15) $fwrite(fout, "%h", cbuf);
          if (ftherm != 0) $fwrite(ftherm, "%h", therm);
          if (fv2 != 0) $fwrite(fv2, "%0.7f ", v2k);
          if (v2k > peak) peak = v2k;
          if (-v2k > peak) peak = -v2k;
        end
        // the two delaying integrators
        v1n = g1 * v1 + c1 * 0.5 * (x - y1);
        v2 = g2 * v2 + c2 * 2.0 * k * (x + v1 - y2);
        v1 = v1n;
      end
      for (i = nsamp - nsamp % 16; i < nsamp; i = i + 1)   // the last nsamp % 16 codes
        $fwrite(fout, "%h", cbuf[4 * (nsamp - 1 - i) +: 4]);
      $fwrite(fout, " %0.6f\n", peak);
      if (ftherm != 0) $fwrite(ftherm, "\n");
      if (fv2 != 0) $fwrite(fv2, "\n");
    end
    $fclose(fout);
    if (ftherm != 0) $fclose(ftherm);
    if (fv2 != 0) $fclose(fv2);
    $fclose(fin);
    $finish;
  end
endmodule
