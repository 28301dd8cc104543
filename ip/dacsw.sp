* dacsw: the switches and drivers of one DAC element (both sides), used by int1 and int2.
* Ports: T PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP BN VDDD VSS
*   PHI1D: both bottom plates sample the input (BP <- VINP, BN <- VINN).
*   PHI2D and T = 1: BP <- VREFP, BN <- VREFN.  PHI2D and T = 0: BP <- VREFN, BN <- VREFP.
* The complement of T comes from an inverter on T itself, never from the latch's QB, which
* is high together with Q for a moment while a comparator resolves (design review R5).
* Both reference pairs are gated by PHI2D, and T only changes in PHI1, so the two
* references are never on one plate at once.
* Parameters wn, wp: switch widths in um, chosen per element by the integrator from its
* unit count (largest element of DAC1: 27 x 28.9 fF = 0.78 pF; 1 um / 2 um gives about
* 2 kOhm, a 1.6 ns time constant against some 370 ns of each phase).
.subckt dacsw T PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP BN VDDD VSS wn=1 wp=2
* Drivers: kit standard cells at transistor level.
XTB T VSS VSS VDDD VDDD TB sky130_fd_sc_hd__inv_1
XNH T PHI2D VSS VSS VDDD VDDD HB sky130_fd_sc_hd__nand2_1
XIH HB VSS VSS VDDD VDDD H sky130_fd_sc_hd__inv_1
XNL TB PHI2D VSS VSS VDDD VDDD LB sky130_fd_sc_hd__nand2_1
XIL LB VSS VSS VDDD VDDD L sky130_fd_sc_hd__inv_1
* Input sampling in PHI1D.
XSP VINP BP PHI1D PHI1DB VDDD VSS tgate wn={wn} wp={wp}
XSN VINN BN PHI1D PHI1DB VDDD VSS tgate wn={wn} wp={wp}
* Bit 1: P plate to VREFP, N plate to VREFN.
XHP BP VREFP H HB VDDD VSS tgate wn={wn} wp={wp}
XHN BN VREFN H HB VDDD VSS tgate wn={wn} wp={wp}
* Bit 0: P plate to VREFN, N plate to VREFP.
XLP BP VREFN L LB VDDD VSS tgate wn={wn} wp={wp}
XLN BN VREFP L LB VDDD VSS tgate wn={wn} wp={wp}
* Estimated wire loads (not extracted): driver outputs to their gates, about 20 um each.
CWH H VSS 2f
CWHB HB VSS 2f
CWL L VSS 2f
CWLB LB VSS 2f
.ends dacsw
