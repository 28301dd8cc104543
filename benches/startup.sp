ADAMOD start-up: bias, both OTAs on their integrators and the clock generator from a supply ramp
* The supplies and VCM ramp from 0 V, once fast (1 us) and once slow (100 us),
* with the clock running from the start; each run goes on for 60 us after the ramp's end.
* The bias generator feeds OTA1 and OTA2, each closed on its integrator's capacitors by its
* own transmission gates (a stand-in with zero input and no DAC code: the sampling
* capacitors' bottom plates sit at VCM), and clkgen drives their phases.
* Per ramp the deck writes startup_fast.txt / startup_slow.txt (wrdata, one time column):
*   i_core   current of the bias core's diode branch (I0), by its 0 V monitor VICORE
*   i_su     current of the start-up branch (XMS1), by its 0 V monitor VISU
*   v1cm     OTA1's output common mode, v2cm OTA2's
* and prints startup_tramp_fast, startup_tramp_slow, startup_tafter, startup_tclk for the post script
* (measure/settle.py), which prints bias_settle_us and the per-ramp figures.
* Last run: signoff sim signoff/adamod.toml startup --corner tt (2026-12-23, schematic):
*   the deck printed startup_tramp_fast 1e-06, startup_tramp_slow 1e-04, startup_tafter
*   6e-05, startup_tclk 7.813e-07, and the post script i_end_fast_ua 2.427,
*   startup_leak_fast_ua 2.62e-05, ota1_cm_fast_v 0.8979, ota2_cm_fast_v 0.9091,
*   settle_fast_us 1.767, i_end_slow_ua 2.427, startup_leak_slow_ua 5.71e-05,
*   ota1_cm_slow_v 0.8979, ota2_cm_slow_v 0.9091, settle_slow_us 0, bias_settle_us 1.767.
*   The sign-off run inside bash .ci/run on a clean clone of commit 514a96e (2026-12-22,
*   schematic) gave bias_settle_us 1.767 / 1.782 / 0.2743 at tt / ss_cold / ff_hot.
.include ../ip/tgate.sp

.param tclk=781.25n
* Ramp time: set by the control block for each run (1 us, then 100 us).
.param tramp=1u
.param vcm=0.9

* Supplies from outside through a real source impedance, ramped from 0 V.
VDDA vdda_s 0 PWL(0 0 {tramp} {vdd})
RDDA vdda_s vdda 0.5
VDDD vddd_s 0 PWL(0 0 {tramp} {vdd})
RDDD vddd_s vddd 0.5
VCMS vcm_s 0 PWL(0 0 {tramp} {vcm})
RCM vcm_s vcm 5
* Clock: 1.28 MHz, 1 ns edges, running from t = 0; its high level follows the (outside)
* digital supply as it ramps. 50 Ohm source.
VCKN ckn 0 PULSE(0 1 10n 1n 1n {tclk/2-1n} {tclk})
BCK clk_s 0 V = v(ckn)*v(vddd_s)
RCK clk_s clk 50

XBIAS vdda 0 vbn vbp vbnc vbpc bias
XCK clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db clkc vddd 0 clkgen

* Phase loads not modelled here: the DAC element switches of both integrators (estimates,
* as in the comparator bench); CLKC: the 15 comparators' clock gates.
CL1D phi1d 0 1p
CL1DB phi1db 0 1p
CL2D phi2d 0 0.37p
CL2DB phi2db 0 0.37p
CLKC clkc 0 0.15p

* ---- Integrator 1 stand-in: Cs = C_tot1 = 4 pF, Ci1 = 8 pF per side (as in int1) ---------
XS1P cs1p 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 mult=1
XS1N cs1n 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 mult=1
XT1VP cs1p vcm phi1 phi1b vddd 0 tgate_lvt wn=8 wp=16
XT1VN cs1n vcm phi1 phi1b vddd 0 tgate_lvt wn=8 wp=16
XT1SP cs1p sum1n phi2 phi2b vddd 0 tgate_lvt wn=8 wp=16
XT1SN cs1n sum1p phi2 phi2b vddd 0 tgate_lvt wn=8 wp=16
XCI1P v1p sum1n sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1 mult=1
XCI1N v1n sum1p sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1 mult=1
XOTA1 sum1p sum1n v1p v1n vcm phi1 phi1b phi2 phi2b vbn vbp vbnc vbpc cm1 cm1 vdda 0 ota1
* Estimated wire loads (not extracted), as in int1.
CW1SP sum1p 0 10f
CW1SN sum1n 0 10f
CW1VP v1p 0 30f
CW1VN v1n 0 30f

* ---- Integrator 2 stand-in: Cs = C_tot2 + Cs2 = 1.02 pF, Ci2 = 0.507 pF per side --------
XS2P cs2p 0 sky130_fd_pr__cap_mim_m3_1 w=22.43 l=22.43 mult=1
XS2N cs2n 0 sky130_fd_pr__cap_mim_m3_1 w=22.43 l=22.43 mult=1
XT2VP cs2p vcm phi1 phi1b vddd 0 tgate_lvt wn=4 wp=8
XT2VN cs2n vcm phi1 phi1b vddd 0 tgate_lvt wn=4 wp=8
XT2SP cs2p sum2n phi2 phi2b vddd 0 tgate_lvt wn=4 wp=8
XT2SN cs2n sum2p phi2 phi2b vddd 0 tgate_lvt wn=4 wp=8
XCI2P v2p sum2n sky130_fd_pr__cap_mim_m3_1 w=15.77 l=15.77 mult=1
XCI2N v2n sum2p sky130_fd_pr__cap_mim_m3_1 w=15.77 l=15.77 mult=1
XOTA2 sum2p sum2n v2p v2n vcm phi1 phi1b phi2 phi2b vbn vbp vbnc vbpc cm2 cm2 vdda 0 ota2
* Estimated wire loads (not extracted), as in int2, and the 15 comparators' input gates
* (reset phase, estimate).
CW2SP sum2p 0 10f
CW2SN sum2n 0 10f
CW2VP v2p 0 0.5p
CW2VN v2n 0 0.5p

.options interp
.control
set wr_singlescale
set wr_vecnames
* The two ramps, and the 60 us that each run goes on after its ramp's end (kept as
* variables: each analysis opens a new plot).
set tr_fast = 1e-6
set tr_slow = 100e-6
set tafter = 60e-6
set tclk = 781.25e-9
let tstop = $tr_fast + $tafter
set tstop_fast = "$&tstop"
let tstop = $tr_slow + $tafter
set tstop_slow = "$&tstop"
save i(v.xbias.vicore) i(v.xbias.visu) v1p v1n v2p v2n
* Fast ramp.
alterparam tramp = $tr_fast
reset
tran 20n $tstop_fast
let i_core = i(v.xbias.vicore)
let i_su = i(v.xbias.visu)
let v1cm = (v(v1p) + v(v1n))/2
let v2cm = (v(v2p) + v(v2n))/2
wrdata startup_fast.txt i_core i_su v1cm v2cm
* Slow ramp: the same circuit again from 0 V.
alterparam tramp = $tr_slow
reset
tran 20n $tstop_slow
let i_core = i(v.xbias.vicore)
let i_su = i(v.xbias.visu)
let v1cm = (v(v1p) + v(v1n))/2
let v2cm = (v(v2p) + v(v2n))/2
wrdata startup_slow.txt i_core i_su v1cm v2cm
* What the post script needs: each run's ramp time, the time after it, the clock period.
let startup_tramp_fast = $tr_fast
let startup_tramp_slow = $tr_slow
let startup_tafter = $tafter
let startup_tclk = $tclk
print startup_tramp_fast startup_tramp_slow startup_tafter startup_tclk
.endc
.end
