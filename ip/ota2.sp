* ota2: second integrator's OTA. Folded cascode, NMOS input pair, switched-capacitor
* common-mode feedback on the NMOS sinks: the topology of ota1 with short unit devices and
* VBN as the CMFB level (ota1 is sized for flicker noise, which OTA2's place in the loop
* shapes away), at about half ota1's current.
* Ports: INP INN OUTP OUTN VCM PHI1 PHI1B PHI2 PHI2B VBN VBP VBNC VBPC CMO CMI VDDA VSS
*   (the same as ota1; see the header of ip/ota1.sp). The parent ties CMO to CMI.
* Currents (bias I0 = 2.5 uA): tail 8 I0 = 20 uA, each PMOS source 8 I0 = 20 uA, each
* output branch (sink) 4 I0 = 10 uA: 40 uA from VDDA at tt.
* Loads: in PHI2 Ci2 (0.5 pF) in series with DAC2 + Cs2 (~1 pF) at the summing node; in
* PHI1 (feedback ~1) the 15 comparators' input gates and about 80 fF of wire per side.
* Swing: every device stays saturated with the outputs at VCM +/- 0.3 V at ss_cold (1.71 V,
* 0 C): the PMOS source and cascode share VDDA - 1.2 V, the NMOS pair 0.6 V.
.subckt ota2 INP INN OUTP OUTN VCM PHI1 PHI1B PHI2 PHI2B VBN VBP VBNC VBPC CMO CMI VDDA VSS
* Input pair: 10 uA each, W/L 10/1 (moderate inversion, gm near 0.2 mS): the gain needs
* no more, and a smaller gm keeps the light-load PHI1 crossover below the folding pole.
XM1 FA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 FB INN TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Tail: 8 NMOS units (1/1 at VBN).
XM0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS sources: 8 PMOS units (4/1 at VBP), 20 uA each.
XM3 FA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4 FB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* PMOS cascodes: 10 uA, W/L 8/0.5, the density of the bias replica (VBPC); short for a
* high folding-node pole.
XM5 OUTN VBPC FA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 OUTP VBPC FB VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS cascodes: 10 uA, W/L 2/0.5, the density of the bias replica (VBNC).
XM7 OUTN VBNC NA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 OUTP VBNC NB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS sinks: 4 units (1/1), gate CMI: at CMI = VBN they carry 10 uA, the difference of
* source and half tail, so the control sits at its nominal level when the CM is right.
XM9 NA CMI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 NB CMI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- Switched-capacitor common-mode feedback -------------------------------------------
* Sense caps CC (0.1 pF) hold CMO - CM(out) = VBN - VCM; the level caps CS (0.05 pF) are
* charged to VBN - VCM in PHI2 and share with CC in PHI1. Half of ota1's: CC still is
* three times the sinks' gate capacitance (~35 fF at CMI), so the CM loop loses little.
XCCP OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1
XCCN OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1
XCSP SPT SPB sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
XCSN SNT SNB sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
* Switches: transmission gates, W/L 1/0.15 (n) and 2/0.15 (p); about 5 kOhm against
* 0.05 pF, 0.25 ns, next to some 370 ns of each phase.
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
* Estimated wire loads (not extracted): outputs 10 fF (to Ci2; the run to the comparators
* is the parent's), folding and cascode nodes 4 fF, tail 3 fF, CMFB nodes 2 fF.
CWOP OUTP VSS 10f
CWON OUTN VSS 10f
CWFA FA VSS 4f
CWFB FB VSS 4f
CWNA NA VSS 2f
CWNB NB VSS 2f
CWT TAIL VSS 3f
CWCMO CMO VSS 2f
CWCMI CMI VSS 2f
CWSPT SPT VSS 2f
CWSPB SPB VSS 2f
CWSNT SNT VSS 2f
CWSNB SNB VSS 2f
.ends ota2
