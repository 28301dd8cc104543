ADAMOD unitcap: one unit capacitor of each DAC's cell by AC, the cells that the integrators' Ci count
* int1's Ci1 is 278 cells of DAC1's 3.65 x 3.65 um unit and int2's Ci2 and Cs2 139 cells of
* DAC2's 1.2 x 1.2 um unit (ip/int1.sp, ip/int2.sp, schematic, as drawn there with m).
* The loop model divides each DAC's charge (benches/dac1.sp, extracted; benches/dac2.sp)
* by its Ci to get the integrator's coefficient.  Each cell is driven by 1 V AC at 1 kHz from
* a 0 V DC source; C = |Im(I)| / (2 pi f).  Prints cu1_ff and cu2_ff.
* Last run: through the model bench (benches/model.py), at each of its corners and samples.
XC1 a 0 sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 mult=1
XC2 b 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=1
VA a 0 dc 0 ac 1
VB b 0 dc 0 ac 1
.control
ac lin 1 1k 1k
let cu1_ff = abs(imag(i(va))) / (2*pi*1e3) * 1e15
let cu2_ff = abs(imag(i(vb))) / (2*pi*1e3) * 1e15
print cu1_ff cu2_ff
.endc
.end
