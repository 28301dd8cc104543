* preamp: the comparator's static input stage, one per comparator of the quantizer.
* It isolates V2 from the StrongARM's kickback: a latch drawn straight on V2 pulls the
* OTA2 outputs by hundreds of mV at the moment of decision when the 15 input pairs switch on
* (channel charge of the devices that conduct, so unequal on V2P and V2N), and the
* decisions are then taken on a disturbed V2.  This stage is always on, so its gates
* draw no switched charge, and each latch kicks only its own stage's outputs.
* Decides (INP - INN) - (REFP - REFN): OUTP - OUTN rises with it, about 3 times.
* Side A carries INP and REFN, side B carries INN and REFP; the two sides see the same
* pair of gate voltages when (INP - INN) = (REFP - REFN) with equal common modes, so the
* zero crossing is exact for any device law.
* Ports: INP INN REFP REFN OUTP OUTN VBN VDDA VSS
*   VBN from bias (the NMOS unit 1/1 carries I0 = 2.5 uA)
.subckt preamp INP INN REFP REFN OUTP OUTN VBN VDDA VSS
* Input devices: W L = 10 um2, sigma_VT near 1.1 mV (about 3.5 mV um on tt_mm); the four
* devices add to about 2.2 mV input-referred, the largest share of the comparator's
* offset budget (2.5 mV with the ladder, architecture section Blocks).  About 0.6 uA each:
* weak inversion, gm near 18 uS.
XM1 OUTN INP  TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3 OUTN REFN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 OUTP INN  TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 OUTP REFP TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Tail: one NMOS unit at VBN, I0 = 2.5 uA (15 stages: 37.5 uA, 68 uW at 1.8 V).
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Loads: 486 squares of 0.35 um high_po, about 158 kOhm: 0.2 V drop at balance, gain
* gm R near 3, so the latch's own offset counts a third; with about 50 fF on each output
* (the latch's input gates and wire) the pole is near 8 ns, far inside a phase.
XRA VDDA OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=170
XRB VDDA OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=170
* Estimated wire loads (not extracted).
CWA OUTN VSS 3f
CWB OUTP VSS 3f
CWT TAIL VSS 2f
.ends preamp
