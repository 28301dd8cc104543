* comparator: StrongARM latch with a signal pair and a reference pair, NAND SR latch.
* Decides (INP - INN) - (REFP - REFN) > 0: Q = 1 when it holds.
* Reset while CLKC is low (X1, X2, ON, OP precharged to VDDD; the SR latch holds Q, QB);
* evaluates on CLKC's rise.
* Side 1 (node X1) carries INP and REFN, side 2 (X2) carries INN and REFP, so the two
* sides see the same pair of gate voltages when (INP - INN) = (REFP - REFN) with equal
* common modes: the threshold is exact for any device law, not only square law.
* Ports: INP INN REFP REFN CLKC Q QB VDDD VSS
.subckt comparator INP INN REFP REFN CLKC Q QB VDDD VSS
* Input devices: offset sigma = 2 sigma_VT (four devices add). W L = 10 um2 gives
* sigma_VT near 1.1 mV (about 3.5 mV um measured on tt_mm), so about 2.2 mV input-referred
* before the latch's share. L = 2 also keeps the kickback's channel charge moderate.
XM1 X1 INP  TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3 X1 REFN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 X2 INN  TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 X2 REFP TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Tail switch, narrow and long: it limits the current so that X1, X2 fall over a few ns
* and the pairs integrate a usable difference before the latch regenerates.
XMT TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Cross-coupled latch: small (node caps set the energy, <= 1 uW), l = 0.3 for matching.
XMN1 ON OP X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 OP ON X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 ON OP VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 OP ON VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Reset switches: every internal node back to VDDD in the ~390 ns of CLKC low.
XMR1 ON CLKC VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 OP CLKC VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 X1 CLKC VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 X2 CLKC VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Buffers between the latch and the SR latch: a NAND input's capacitance depends on the
* state of its other input, so a NAND straight on ON/OP would load the two sides unequally
* by the previous decision (a hysteresis); the buffers present equal loads in every state.
XBN ON VSS VSS VDDD VDDD SN sky130_fd_sc_hd__buf_1
XBP OP VSS VSS VDDD VDDD SP sky130_fd_sc_hd__buf_1
* NAND SR latch: SN low (ON low, the INP side won) sets Q; both high in reset holds.
XSR1 SN QB VSS VSS VDDD VDDD Q sky130_fd_sc_hd__nand2_1
XSR2 SP Q VSS VSS VDDD VDDD QB sky130_fd_sc_hd__nand2_1
* Estimated wire loads (not extracted), symmetric on each pair of nodes.
CWX1 X1 VSS 1f
CWX2 X2 VSS 1f
CWON ON VSS 1.5f
CWOP OP VSS 1.5f
CWT TAIL VSS 1f
CWSN SN VSS 1f
CWSP SP VSS 1f
CWQ Q VSS 2f
CWQB QB VSS 2f
.ends comparator
