* bias: constant-gm beta multiplier on res_high_po, with a start-up branch that turns off
* once the core runs; it provides every bias voltage of OTA1 and OTA2.
* Ports: VDDA VSS VBN VBP VBNC VBPC
*   VBN   gate of the NMOS current sources (unit: W/L = 1/1 carries I0), and OTA2's
*         common-mode feedback level (its sinks are units of the same device; OTA1 makes
*         its own level from a replica of its long sinks)
*   VBP   gate of the PMOS current sources (unit: W/L = 4/1 carries I0)
*   VBNC  gate of the NMOS cascodes: VGS of a cascode at 5 uA/sq plus about 0.25 V for the sink
*   VBPC  gate of the PMOS cascodes: VSG of a cascode plus about 0.25 V for the source
* I0 = 2.5 uA at tt (design window 1.5 to 4 uA over the corners). Core 2 I0, cascode
* branches 2 I0, start-up sense below 0.2 uA: about 10.3 uA, 19 uW at 1.8 V.
.subckt bias VDDA VSS VBN VBP VBNC VBPC
* ---- Core: MN2 is K = 4 units of MN1, so I0 R = VGS1 - VGS2 sets gm1 ~ 1/R -------------
* L = 1 everywhere in the mirrors so that every OTA current source is a multiple of a unit.
XMN1 VBN VBN NC1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0 V current monitor in the core's diode branch (carries I0; read by the start-up bench).
VICORE NC1 VSS 0
XMN2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R: 100 um of 1 um wide high_po (about 325 Ohm/sq body plus heads): 32.9 kOhm at tt (the
* ota1 bench's noise_res_kohm, an instance of the same size).
XR1 NR VSS VSS sky130_fd_pr__res_high_po w=1 l=100
* PMOS mirror, L = 2 for output resistance (the two drains sit at different voltages).
XMP1 VBN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- Start-up: SU is pulled up by a very weak PMOS string while the core is off; XMS1 then
* pulls VBP down and current flows. Once VBN rises, XMS2 holds SU at VSS and XMS1 is off.
* The string is three 0.7/20 in series (0.27 uA at tt with SU at VSS, as the former two
* 0.42/20 gave): 0.7 um lies in the kit's pfet_01v8 bin for W 0.55-1 um, L 8-20.2 um, whose
* Pclm is a positive constant; 0.42 um lay in the bin for W 0.42-0.55 um, where Pclm's
* length and width terms left it at -0.001 at ss (BSIM4's parameter check: fatal).
XMS3 SU VSS SUM VDDA sky130_fd_pr__pfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMS4 SUM VSS SUM2 VDDA sky130_fd_pr__pfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMS5 SUM2 VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.7 l=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMS2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 VBP SU NS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0 V current monitor in the start-up branch (read by the start-up bench: off after start-up).
VISU NS1 VSS 0
* ---- Cascode gates -----------------------------------------------------------------------
* VBNC: I0 from a PMOS unit (W/L 4/1 at VBP, as in the OTAs) into a stacked diode: XMNC at
* the OTA cascodes' density (0.5/0.5), over XMND (gate also VBNC), pushed into triode, whose
* drop is the sinks' drain-source voltage.
XMPB VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC VBNC VBNC NCS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMND NCS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* VBPC: I0 from an NMOS unit (1/1 at VBN) out of a stacked PMOS diode, the same way.
XMNB VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC VBPC VBPC PCS VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD PCS VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- Decoupling: the OTAs' common-mode feedback refreshes onto VBN every cycle ----------
XCDN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1
XCDP VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
* Estimated wire loads (not extracted): bias lines to both OTAs, about 200 um each.
CWBN VBN VSS 20f
CWBP VBP VSS 20f
CWBNC VBNC VSS 20f
CWBPC VBPC VSS 20f
CWNR NR VSS 5f
CWSU SU VSS 1f
.ends bias
