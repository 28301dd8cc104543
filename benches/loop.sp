ADAMOD loop: the whole modulator on transistors, 200 cycles from a supply ramp, decoder by d_cosim
* Figures: loop.err_pct (from the post script measure.loopdc), loop.power_uw (mean power from
* every supply and reference pin over cycles 21-200), each OTA's output common mode at
* cycle 20.  The input is a DC level vin in units of FS (signoff's at = {vin = ...}).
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
.param tclk=781.25n
.param tramp=1u
* Cycle 1 starts at t0: the supplies ramp in tramp, and the clock starts 1 us later.
.param t0=2u
.param ncyc=200
.param tstop={t0+ncyc*tclk}
* Cycle 21 starts at t21 (power is averaged from there); tc20 is mid-PHI2 of cycle 20.
.param t21={t0+20*tclk}
.param tc20={t0+19.75*tclk}
* The same values for the .control section.
.csparam t21={t21}
.csparam tc20={tc20}
.csparam tstop={tstop}
.csparam t0={t0}
.csparam tclk={tclk}
.csparam vin={vin}
.csparam ncyc={ncyc}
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
* The input: a differential DC level of vin * FS about VCM, from a 100 Ohm source per side.
VIP vinp_s 0 PWL(0 0 {tramp} {vcm+vin*fs/2})
RIP vinp_s vinp 100
VIN vinn_s 0 PWL(0 0 {tramp} {vcm-vin*fs/2})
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
* as fast here as the default).  xtrtol = 7: with XSPICE instances in a deck (the bridges
* and d_cosim) ngspice tightens trtol from 7 to xtrtol, 1 by default; that tripled the
* time points here, all in the analog part.  7 keeps the analog part's own default.
* Maximum step 25 ns between edges: the clock's and the comparators' edges set their own
* breakpoints and truncation-error steps.
.options klu xtrtol=7
.control
save vdda vddd vrefp vrefn vcm vinp vinn i(VDDA) i(VDDD) i(VRP) i(VRN) i(VCMS) i(VIP) i(VIN)
save xdut.v1p xdut.v1n xdut.v2p xdut.v2n ya8 ya7 ya6 ya5 ya4 ya3 ya2 ya1 ya0
tran 2n $&tstop 0 25n
* Power into every supply and reference pin, at the pin (the input pins are not counted).
let pin = -(v(vdda)*i(VDDA) + v(vddd)*i(VDDD) + v(vrefp)*i(VRP) + v(vrefn)*i(VRN) + v(vcm)*i(VCMS))
meas tran pavg avg pin from=$&t21 to=$&tstop
let power_uw = pavg*1e6
print power_uw
* Each OTA's output common mode, mid-PHI2 of cycle 20.
let v1cm = (v(xdut.v1p) + v(xdut.v1n))/2
let v2cm = (v(xdut.v2p) + v(xdut.v2n))/2
meas tran ota1_cm_c20 find v1cm at=$&tc20
meas tran ota2_cm_c20 find v2cm at=$&tc20
* What the post script needs: the run's own timing and input, then the decoded output.
let loop_t0 = $&t0
let loop_tclk = $&tclk
let loop_vin = $&vin
let loop_ncyc = $&ncyc
print loop_t0 loop_tclk loop_vin loop_ncyc
set wr_singlescale
set wr_vecnames
wrdata loop_y.txt ya8 ya7 ya6 ya5 ya4 ya3 ya2 ya1 ya0
.endc
.end
