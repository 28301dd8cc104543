ADAMOD loop: the whole modulator on transistors, 200 cycles from a supply ramp, decoder by d_cosim
* Figures: loop.err_pct (from the post script measure.loopdc), loop.power_uw (mean power of
* both supplies over cycles 21-200, and of each reference pin by its size), each OTA's output common mode at
* cycle 20, and from measure.inloop loop.wrong_side_mv and wrong_side_count: the quantizer's
* decisions in cycles 21-200 on the wrong side of their table thresholds (V2 read at each
* CLKC rise; design review Q1), with codes_used.  The input is a DC level vin in units of FS (signoff's at = {vin = ...}).
* Last run: the sign-off run inside `bash .ci/run` on a clean clone of commit 514a96e
* (2026-12-22), schematic, with the first DAC array as its schematic and estimated wire
* loads (it was not drawn yet); its rows' figures (the README's table): err_pct 0.1119 (tt),
* 0.02398 (ss_cold), 0.2718 (ff_hot) at vin = +0.4; at tt at most 0.07962 over vin = -0.7
* and +0.004; power_uw 348.4 (tt, +0.4).  The deck now simulates the extracted array
* (signoff/adamod.toml names its layout); it has not been run on it yet (20 core-minutes a
* run).  A copy of the tt, +0.4 FS run cut to 10 us (2026-12-23, one thread) took 121 s on
* the extracted array and 132 s on the schematic array, both with KLU.
.include ../ip/adamod.sp

.param vin=0.4
* Overload (make crossings, outside the sign-off): the input is vover for the first nover
* cycles, then vin; the figures then judge cycles nfirst .. ncyc.  The sign-off runs keep
* nover = 0 (a DC input throughout) and nfirst = 21 (the first 20 cycles discarded).
.param vover=0 nover=0 nfirst=21
.param tclk=781.25n
.param tramp=1u
* Cycle 1 starts at t0: the supplies ramp in tramp, and the clock starts 1 us later.
.param t0=2u
.param tover={t0 + nover*tclk}
.param ncyc=200
.param tstop={t0+ncyc*tclk}
* Cycle 21 starts at t21 (power is averaged from there); tc20 is mid-PHI2 of cycle 20.
.param t21={t0+20*tclk}
.param tc20={t0+19.75*tclk}
* The same values for the .control section.
.csparam t21={t21}
.csparam tc20={tc20}
.csparam tstop={tstop}
.csparam tbeg={t0}
.csparam tclk={tclk}
.csparam vin={vin}
.csparam ncyc={ncyc}
.csparam vdd={vdd}
.csparam nfirst={nfirst}
.param vrefp=1.4 vrefn=0.4 vcm=0.9 fs=1.0

* Supplies and references from outside, each through a real source impedance, ramped from 0.
VDDA vdda_s 0 PWL(0 0 {tramp} {vdd})
RDDA vdda_s vdda 0.5
VDDD vddd_s 0 PWL(0 0 {tramp} {vdd})
RDDD vddd_s vddd 0.5
VRP vrefp_s 0 PWL(0 0 {tramp} {vrefp})
RRP vrefp_s vrefp 5
VRN vrefn_s 0 PWL(0 0 {tramp} {vrefn})
RRN vrefn_s vrefn 5
VCMS vcm_s 0 PWL(0 0 {tramp} {vcm})
RCM vcm_s vcm 5
* The input: a differential level of vin * FS about VCM (vover before tover), from a 100 Ohm
* source per side.
VIP vinp_s 0 PWL(0 0 {tramp} {vcm+(nover > 0 ? vover : vin)*fs/2} {tover} {vcm+(nover > 0 ? vover : vin)*fs/2}
+ {tover+10n} {vcm+vin*fs/2})
RIP vinp_s vinp 100
VIN vinn_s 0 PWL(0 0 {tramp} {vcm-(nover > 0 ? vover : vin)*fs/2} {tover} {vcm-(nover > 0 ? vover : vin)*fs/2}
+ {tover+10n} {vcm-vin*fs/2})
RIN vinn_s vinn 100
* Clock: 1.28 MHz, 1 ns edges, 50 Ohm source; high (PHI1) in the first half of each cycle.
VCK clk_s 0 PULSE(0 {vdd} {t0} 1n 1n {tclk/2-1n} {tclk})
RCK clk_s clk 50

XDUT vinp vinn vrefp vrefn vcm clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdda vddd 0 adamod

* The decoder: rtl/adamod_dec, sampling T on CLK's fall, by d_cosim with Icarus.
* Bridges: thresholds at 1/3 and 2/3 of 1.8 V, 100 ps delays (set, not the 1 ns default).
VRST rst_s 0 PWL(0 0 {t0-0.2u} 0 {t0-0.2u+1n} {vdd})
ABT [rst_s clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14]
+ [d_rst d_clk d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14] adcb
.model adcb adc_bridge in_low=0.6 in_high=1.2 rise_delay=100p fall_delay=100p
ADEC [d_rst d_clk d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [c3 c2 c1 c0 y8 y7 y6 y5 y4 y3 y2 y1 y0] decm
.model decm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adamod_dec_cosim.vvp"]
ABY [y8 y7 y6 y5 y4 y3 y2 y1 y0] [ya8 ya7 ya6 ya5 ya4 ya3 ya2 ya1 ya0] dacb
.model dacb dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
RY8 ya8 0 1meg
RY7 ya7 0 1meg
RY6 ya6 0 1meg
RY5 ya5 0 1meg
RY4 ya4 0 1meg
RY3 ya3 0 1meg
RY2 ya2 0 1meg
RY1 ya1 0 1meg
RY0 ya0 0 1meg

* KLU: the sparse solver that suits a netlist of about a thousand devices (about twice
* as fast here as the default).  Maximum step 25 ns between edges: the clock's edges set
* their own breakpoints.
* Tolerance (design review Q2): xtrtol = 7 keeps the analog part's own trtol (7), and the
* deck gives the solver a time point every nanosecond from 100 to 210 ns after each CLK rise
* (VBRK below, a bench-only source into its own 1 kOhm, tied to nothing of the modulator),
* the window in which the comparators fire on CLKC (149 ns after CLK's rise at tt, 190 at
* ss_cold, 116 at ff_hot: quant bench, 2026-12-23).  CLKC rises far from every source
* breakpoint; without these points the steps there had grown to a few ns, each StrongARM
* latch resolved inside one step and its decision came out of the solver: in a 4-cycle copy
* of this deck at tt, 3 of 4 cycles held latches decided against inputs 0.1 to 0.4 V from
* their thresholds (reltol 3e-4 did not cure it; xtrtol = 1 or reltol 1e-4 did, at 2.7 times
* the run time).  With a point every 2 ns (or 5 ns) single bits still came out 4 to 7 mV on
* the wrong side.  The in-loop check (loop.wrong_side_mv) judges every decision of the run,
* so a CLKC outside the window would show there.
* The loop bench (benches/loop.py) runs this deck twice: a 4-cycle probe with the window
* below, which measures when CLKC rises at the corner, then the sign-off run with VBRK's
* points only from 8 ns before to 22 ns after that instant (31 points a cycle in place of 111).
* In 30-cycle copies (2026-12-23, one thread each) the time points fell from 19548 to 8987
* (tt), 20171 to 8934 (ss_cold) and 20178 to 8819 (ff_hot); at ff_hot every decision of
* cycles 3-30 was the same as with the full window, at ss_cold every one up to cycle 17,
* where V2 came within 0.3 mV of a threshold and the two runs parted, and at tt the runs
* parted from cycle 3 on (from V2 = 0 at start-up, on the middle threshold); no decision of
* either was on the wrong side of its threshold by more than 0.13 mV.
VBRK brk_s 0 PWL(0 0 100n 1 101n 0 102n 1 103n 0 104n 1 105n 0 106n 1 107n 0 108n 1 
+ 109n 0 110n 1 111n 0 112n 1 113n 0 114n 1 115n 0 116n 1 117n 0 118n 1 119n 0 120n 1 
+ 121n 0 122n 1 123n 0 124n 1 125n 0 126n 1 127n 0 128n 1 129n 0 130n 1 131n 0 132n 1 
+ 133n 0 134n 1 135n 0 136n 1 137n 0 138n 1 139n 0 140n 1 141n 0 142n 1 143n 0 144n 1 
+ 145n 0 146n 1 147n 0 148n 1 149n 0 150n 1 151n 0 152n 1 153n 0 154n 1 155n 0 156n 1 
+ 157n 0 158n 1 159n 0 160n 1 161n 0 162n 1 163n 0 164n 1 165n 0 166n 1 167n 0 168n 1 
+ 169n 0 170n 1 171n 0 172n 1 173n 0 174n 1 175n 0 176n 1 177n 0 178n 1 179n 0 180n 1 
+ 181n 0 182n 1 183n 0 184n 1 185n 0 186n 1 187n 0 188n 1 189n 0 190n 1 191n 0 192n 1 
+ 193n 0 194n 1 195n 0 196n 1 197n 0 198n 1 199n 0 200n 1 201n 0 202n 1 203n 0 204n 1 
+ 205n 0 206n 1 207n 0 208n 1 209n 0 210n 1 781.25n 0) r=0 td={t0}
RBRK brk_s 0 1k
.options klu xtrtol=7
.control
save vdda vddd vrefp vrefn vcm vinp vinn i(VDDA) i(VDDD) i(VRP) i(VRN) i(VCMS) i(VIP) i(VIN)
save xdut.v1p xdut.v1n xdut.v2p xdut.v2n ya8 ya7 ya6 ya5 ya4 ya3 ya2 ya1 ya0
save xdut.clkc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
tran 2n $&tstop 0 25n
* Power by pin, at the pin, over cycles 21-200 (the datasheet's breakdown; the input pins
* are not counted): the mean of v x i into each supply and reference pin.
let p_vdda = -v(vdda)*i(VDDA)
let p_vddd = -v(vddd)*i(VDDD)
let p_vrefp = -v(vrefp)*i(VRP)
let p_vrefn = -v(vrefn)*i(VRN)
let p_vcm = -v(vcm)*i(VCMS)
meas tran pa_vdda avg p_vdda from=$&t21 to=$&tstop
meas tran pa_vddd avg p_vddd from=$&t21 to=$&tstop
meas tran pa_vrefp avg p_vrefp from=$&t21 to=$&tstop
meas tran pa_vrefn avg p_vrefn from=$&t21 to=$&tstop
meas tran pa_vcm avg p_vcm from=$&t21 to=$&tstop
let power_vdda_uw = pa_vdda*1e6
let power_vddd_uw = pa_vddd*1e6
let power_vrefp_uw = pa_vrefp*1e6
let power_vrefn_uw = pa_vrefn*1e6
let power_vcm_uw = pa_vcm*1e6
print power_vdda_uw power_vddd_uw power_vrefp_uw power_vrefn_uw power_vcm_uw
* The row's power: both supplies, and each reference pin by the size of its mean power.  A
* reference pin into which the modulator pushes charge (VREFN's mean power is negative) is
* power that the reference's driver spends in absorbing it, not power returned: so it adds.
let power_uw = power_vdda_uw + power_vddd_uw + abs(power_vrefp_uw) + abs(power_vrefn_uw) + abs(power_vcm_uw)
print power_uw
* Each OTA's output common mode, mid-PHI2 of cycle 20.
let v1cm = (v(xdut.v1p) + v(xdut.v1n))/2
let v2cm = (v(xdut.v2p) + v(xdut.v2n))/2
meas tran ota1_cm_c20 find v1cm at=$&tc20
meas tran ota2_cm_c20 find v2cm at=$&tc20
* What the post script needs: the run's own timing and input, then the decoded output.
let loop_t0 = $&tbeg
let loop_tclk = $&tclk
let loop_vin = $&vin
let loop_ncyc = $&ncyc
let loop_vdd = $&vdd
let loop_first = $&nfirst
print loop_t0 loop_tclk loop_vin loop_ncyc loop_vdd loop_first
set wr_singlescale
set wr_vecnames
wrdata loop_y.txt ya8 ya7 ya6 ya5 ya4 ya3 ya2 ya1 ya0
* V2 and the thermometer code at the time points of the run, for the in-loop threshold
* check (measure.inloop): V2 at each CLKC rise against the table, T just before CLKC falls.
let clkc = v(xdut.clkc)
let v2d = v(xdut.v2p) - v(xdut.v2n)
wrdata loop_v2.txt clkc v2d t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
* V1 at the same time points, for the per-cycle check of V2's step against the loop's
* equations (measure.loopstep): V1 read at each decision.
let v1d = v(xdut.v1p) - v(xdut.v1n)
wrdata loop_v1.txt v1d
.endc
.end
