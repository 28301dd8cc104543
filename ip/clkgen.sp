* clkgen: two-phase non-overlapping clocks, their delayed forms and the comparator clock,
* from CLK (1.28 MHz, 50 % duty): sky130_fd_sc_hd cells at transistor level, and an RC delay
* with its own detector for the comparator clock.
* Ports: CLK PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB CLKC VDDD VSS
* Order at CLK's rise: PHI2 falls, PHI2D falls, (gap) PHI1 rises, PHI1D rises, and about
* 130 ns later (tt) CLKC rises.
* Order at CLK's fall: PHI1 falls, PHI1D and CLKC fall, (gap) PHI2 rises, PHI2D rises.
* Each phase starts only after the other's delayed phase has fallen: the feedback is
* taken from the PHI1DB / PHI2DB output nets themselves, so the gap includes the slow
* edge of the loaded output, and runs through a chain of delay cells that sets the gap
* (>= 3 ns at ff_hot, the fastest corner).
.subckt clkgen CLK PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB CLKC VDDD VSS
* Input buffer: one small load on the outside clock, true and complement.
XI0 CLK VSS VSS VDDD VDDD ckb sky130_fd_sc_hd__inv_1
XI1 ckb VSS VSS VDDD VDDD ck sky130_fd_sc_hd__inv_1
* Non-overlap gates: a1 low = phase 1, a2 low = phase 2.
XN1 ck f2 VSS VSS VDDD VDDD a1 sky130_fd_sc_hd__nand2_1
XN2 ckb f1 VSS VSS VDDD VDDD a2 sky130_fd_sc_hd__nand2_1
XI2 a1 VSS VSS VDDD VDDD p1 sky130_fd_sc_hd__inv_1
XI3 a2 VSS VSS VDDD VDDD p2 sky130_fd_sc_hd__inv_1
* Phase outputs: inv_2 into 0.6 pF gives edges near 2-3 ns at tt.
XB1 a1 VSS VSS VDDD VDDD PHI1 sky130_fd_sc_hd__inv_2
XB2 p1 VSS VSS VDDD VDDD PHI1B sky130_fd_sc_hd__inv_2
XB6 a2 VSS VSS VDDD VDDD PHI2 sky130_fd_sc_hd__inv_2
XB7 p2 VSS VSS VDDD VDDD PHI2B sky130_fd_sc_hd__inv_2
* Delayed phases: two delay cells after the phase (PHI1D about 1 ns after PHI1 at 50 %,
* with 3-5 ns edges), so PHI1 and PHI2 open their (top-plate) switches first.
XD1 p1 VSS VSS VDDD VDDD e1 sky130_fd_sc_hd__dlygate4sd3_1
XD2 e1 VSS VSS VDDD VDDD d1 sky130_fd_sc_hd__dlygate4sd3_1
XD3 p2 VSS VSS VDDD VDDD e2 sky130_fd_sc_hd__dlygate4sd3_1
XD4 e2 VSS VSS VDDD VDDD d2 sky130_fd_sc_hd__dlygate4sd3_1
XI4 d1 VSS VSS VDDD VDDD d1b sky130_fd_sc_hd__inv_1
XI5 d2 VSS VSS VDDD VDDD d2b sky130_fd_sc_hd__inv_1
* PHI1D, PHI1DB carry 1 pF each: inv_4. PHI2D, PHI2DB about 0.35 pF: inv_2.
XB3 d1b VSS VSS VDDD VDDD PHI1D sky130_fd_sc_hd__inv_4
XB4 d1 VSS VSS VDDD VDDD PHI1DB sky130_fd_sc_hd__inv_4
XB8 d2b VSS VSS VDDD VDDD PHI2D sky130_fd_sc_hd__inv_2
XB9 d2 VSS VSS VDDD VDDD PHI2DB sky130_fd_sc_hd__inv_2
* Gap chains: PHI1DB (PHI2DB) rises when PHI1D (PHI2D) has fallen; after the chain it
* lets the other phase start.
XG10 PHI1DB VSS VSS VDDD VDDD g11 sky130_fd_sc_hd__dlygate4sd3_1
XG11 g11 VSS VSS VDDD VDDD g12 sky130_fd_sc_hd__dlygate4sd3_1
XG12 g12 VSS VSS VDDD VDDD g13 sky130_fd_sc_hd__dlygate4sd3_1
XG13 g13 VSS VSS VDDD VDDD f1 sky130_fd_sc_hd__dlygate4sd3_1
XG20 PHI2DB VSS VSS VDDD VDDD g21 sky130_fd_sc_hd__dlygate4sd3_1
XG21 g21 VSS VSS VDDD VDDD g22 sky130_fd_sc_hd__dlygate4sd3_1
XG22 g22 VSS VSS VDDD VDDD g23 sky130_fd_sc_hd__dlygate4sd3_1
XG23 g23 VSS VSS VDDD VDDD f2 sky130_fd_sc_hd__dlygate4sd3_1
* Comparator clock: CLKC = PHI1D AND (PHI1D delayed by an RC), so it rises about 130 ns
* after PHI1D at tt and falls with PHI1D, low through PHI2 (PHI2 waits for the gap after
* PHI1D's fall).  The delay lets V2 settle before the decision (design review Q5): at PHI1
* OTA2's CMFB level capacitors join its outputs (V2 moved 53 mV at +2 ns, under 1 mV by
* +10 ns), and at PHI1D the quantizer's sampling capacitors step onto V2; a chain of
* standard delay cells would need some 200 cells for it.  It still leaves some 200 ns of
* PHI1 for the latch (a few ns at 10 uV) before the DACs take T at PHI2D.
* RC: 3 x 175 kOhm of 0.35 um high_po (525 kOhm) into a 15 x 15 um MIM (0.46 pF), tau near
* 240 ns; the node is emptied in PHI2 by XMD, so each cycle starts from VSS.
XRD1 PHI1D rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=190
XRD2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=0.35 l=190
XRD3 rc2 rcn VSS sky130_fd_pr__res_high_po w=0.35 l=190
XCD rcn VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1
* Discharge in PHI2 (PHI1DB high): 1/0.15 NMOS, about 2 kOhm, 1 ns against 0.46 pF.
XMD rcn PHI1DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Threshold detector on the slow ramp: a long-channel inverter (0.42/2 both), so that the
* current through both devices while the ramp crosses its threshold (near 0.75 V, which
* sets the delay at about 0.55 tau) stays at a few uA; then a standard inverter.
XMDP rcb rcn VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN rcb rcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI6 rcb VSS VSS VDDD VDDD dc1 sky130_fd_sc_hd__inv_1
XN3 PHI1D dc1 VSS VSS VDDD VDDD cn sky130_fd_sc_hd__nand2_1
XB5 cn VSS VSS VDDD VDDD CLKC sky130_fd_sc_hd__inv_2
* Estimated wire loads (not extracted) on the internal nets.
CWck ck VSS 2f
CWckb ckb VSS 2f
CWa1 a1 VSS 2f
CWa2 a2 VSS 2f
CWp1 p1 VSS 2f
CWp2 p2 VSS 2f
CWd1 d1 VSS 2f
CWd2 d2 VSS 2f
CWf1 f1 VSS 2f
CWf2 f2 VSS 2f
CWrcn rcn VSS 2f
CWrcb rcb VSS 2f
.ends clkgen
