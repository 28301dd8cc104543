* dacsw: the switches and drivers of one DAC element (both sides), used by int1 and int2.
* Ports: T PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP BN VDDD VSS
*   PHI1D: both bottom plates sample the input (BP <- VINP, BN <- VINN).
*   PHI2D and T = 1: BP <- VREFP, BN <- VREFN.  PHI2D and T = 0: BP <- VREFN, BN <- VREFP.
* The complement of T comes from an inverter on T itself, never from the latch's QB, which
* is high together with Q for a moment while a comparator resolves (design review R5).
* Both reference pairs are gated by PHI2D, and T only changes in PHI1, so the two
* references are never on one plate at once.
* Parameters, widths in um, chosen per element by the integrator from its unit count:
*   wn, wp    the reference switches (standard-VT tgate): at VREFP (1.4 V) and VREFN
*             (0.4 V) one device has its full overdrive; a 1/2 gate measures 3.3 kOhm
*             at 1.4 V and 1.6 kOhm at 0.4 V at ss, 1.71 V, 0 C: 3 ns against DAC1's
*             largest element (27 units, 0.91 pF at cap high) within some 370 ns of
*             each phase.
*   wsn, wsp  the input-sampling switches (tgate_lvt): the input spans 0.4-1.4 V across
*             VCM, where a standard gate is nearly off at ss_cold (91 kOhm for 1/2 at
*             0.9 V); a low-VT 1/2 gate measures at most 8.2 kOhm there.
.subckt dacsw T PHI1D PHI1DB PHI2D VINP VINN VREFP VREFN BP BN VDDD VSS wn=1 wp=2 wsn=1 wsp=2
* Drivers: kit standard cells at transistor level.
XTB T VSS VSS VDDD VDDD TB sky130_fd_sc_hd__inv_1
XNH T PHI2D VSS VSS VDDD VDDD HB sky130_fd_sc_hd__nand2_1
XIH HB VSS VSS VDDD VDDD H sky130_fd_sc_hd__inv_1
XNL TB PHI2D VSS VSS VDDD VDDD LB sky130_fd_sc_hd__nand2_1
XIL LB VSS VSS VDDD VDDD L sky130_fd_sc_hd__inv_1
* Input sampling in PHI1D (bottom plates: they open after the top plates, so their charge
* stays on driven nodes and the sample does not depend on it).
XSP VINP BP PHI1D PHI1DB VDDD VSS tgate_lvt wn={wsn} wp={wsp}
XSN VINN BN PHI1D PHI1DB VDDD VSS tgate_lvt wn={wsn} wp={wsp}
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
