* ota1: first integrator's OTA. Fully differential folded cascode, NMOS input pair,
* switched-capacitor common-mode feedback on the NMOS sinks.
* Ports: INP INN OUTP OUTN VCM PHI1 PHI1B PHI2 PHI2B VBN VBP VBNC VBPC CMO CMI VDDA VSS
*   INP, INN     inputs (common mode VCM = 0.9 V); OUTP rises with INP - INN
*   VCM          common-mode reference of the outputs (0.9 V, from outside)
*   PHI1..PHI2B  clock phases (clkgen): the level caps CS sit on the outputs in PHI1 and are
*                refreshed between VCM and VBN in PHI2
*   VBN VBP VBNC VBPC   from bias (see ip/bias.sp); VBN is also the control's nominal level
*   CMO          output of the common-mode feedback network (the node of the sense caps)
*   CMI          gate of the NMOS sinks (the controlled devices)
*                The parent ties CMO to CMI; they are two ports only so that a bench can
*                break the common-mode loop with a probe.
*   VDDA VSS     supply
* Currents (bias I0 = 2.5 uA): tail 16 I0 = 40 uA, each PMOS source 16 I0 = 40 uA, each
* output branch (sink) 8 I0 = 20 uA: 80 uA from VDDA at tt.
.subckt ota1 INP INN OUTP OUTN VCM PHI1 PHI1B PHI2 PHI2B VBN VBP VBNC VBPC CMO CMI VDDA VSS
* Input pair: 20 uA each, W/L 30/1 keeps it in moderate inversion (gm near 0.4 mS) with
* 30 um2 of gate per device for flicker noise; VGS + tail VDS stays under VCM - 0.1 V.
XM1 FA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2 FB INN TAIL VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Tail: 16 NMOS units (1/1 at VBN).
XM0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS sources: 16 PMOS units (4/1 at VBP), 40 uA each.
XM3 FA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4 FB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* PMOS cascodes: 20 uA, W/L 16/0.5 (short for a high folding-node pole).
XM5 OUTN VBPC FA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6 OUTP VBPC FB VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS cascodes: 20 uA at 5 uA/sq, the density of the bias replica (VBNC).
XM7 OUTN VBNC NA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 OUTP VBNC NB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS sinks: 8 units (1/1), gate CMI: at CMI = VBN they carry 20 uA, the difference of
* source and half tail, so the control sits at its nominal level when the CM is right.
XM9 NA CMI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10 NB CMI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- Switched-capacitor common-mode feedback -------------------------------------------
* Sense caps CC (0.2 pF) hold CMO - CM(out) = VBN - VCM; the level caps CS (0.1 pF) are
* charged to VBN - VCM in PHI2 and share with CC in PHI1 (PHI1 is the light-load phase).
XCCP OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
XCCN OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
XCSP SPT SPB sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1
XCSN SNT SNB sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1
* Switches: transmission gates, W/L 1/0.15 (n) and 2/0.15 (p); about 5 kOhm against
* 0.1 pF, 0.5 ns, next to some 370 ns of each phase.
* PHI1: CS across OUTP/OUTN - CMO.
XS1N OUTP PHI1 SPT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1P OUTP PHI1B SPT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N SPB PHI1 CMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P SPB PHI1B CMO VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3N OUTN PHI1 SNT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3P OUTN PHI1B SNT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4N SNB PHI1 CMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P SNB PHI1B CMO VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PHI2: CS between VCM (top) and VBN (bottom).
XS5N VCM PHI2 SPT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5P VCM PHI2B SPT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6N SPB PHI2 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6P SPB PHI2B VBN VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7N VCM PHI2 SNT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7P VCM PHI2B SNT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS8N SNB PHI2 VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8P SNB PHI2B VBN VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Estimated wire loads (not extracted): outputs 15 fF (to the integrator caps), folding and
* cascode nodes 5 fF, tail 5 fF, CMFB nodes 3 fF.
CWOP OUTP VSS 15f
CWON OUTN VSS 15f
CWFA FA VSS 5f
CWFB FB VSS 5f
CWNA NA VSS 3f
CWNB NB VSS 3f
CWT TAIL VSS 5f
CWCMO CMO VSS 3f
CWCMI CMI VSS 3f
CWSPT SPT VSS 2f
CWSPB SPB VSS 2f
CWSNT SNT VSS 2f
CWSNB SNB VSS 2f
.ends ota1
