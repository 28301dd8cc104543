* tgate: CMOS transmission gates, the switches of ADAMOD's switched-capacitor paths.
* Ports: A B EN ENB VDDD VSS.  Conducts while EN is high (ENB low).
*
* tgate: standard-VT devices, for nodes near the rails (the references VREFP 1.4 V and
* VREFN 0.4 V), where one of the two devices has a full overdrive at every corner.
* Parameters wn, wp: widths in um (L is the minimum 0.15 um: least charge and least
* resistance per unit of gate area).  Near mid-rail it is nearly off at ss, 1.71 V, 0 C:
* a 4/8 gate measures 18 kOhm at 0.9 V there (DC, 1 mV across; 1.8 kOhm at tt), against
* 0.3-0.6 kOhm from 0.3 to 0.6 V and 0.6-1.0 kOhm from 1.3 to 1.5 V.
.subckt tgate A B EN ENB VDDD VSS wn=1 wp=2
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
XMP A ENB B VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
.ends tgate

* tgate_lvt: low-VT devices, for every node that sits near VCM (0.9 V) or swings across
* it: the top plates, the summing-node switches, the input and V1 sampling switches.
* Parameters wn, wp: widths in um.  Measured (DC, 1 mV across, 0.3 to 1.5 V), the largest
* resistance of a gate, each near 0.95 V: at ss, 1.71 V, 0 C 22 kOhm for 0.42/0.84,
* 8.2 kOhm for 1/2, 3.8 kOhm for 2/4, 2.4 kOhm for 3/6, 1.7 kOhm for 4/8, 0.82 kOhm for
* 8/16; for 4/8, 0.96 kOhm at tt and 0.71 kOhm at ff, 1.89 V, 70 C.
* NMOS: L = 0.15 um, the kit's least for nfet_01v8_lvt; at ss_cold it conducts 73 uS per
* um at 0.9 V but only 8 uS per um at 1.0 V, so above VCM the PMOS carries the gate.
* PMOS: L = 0.35 um, the kit's least for pfet_01v8_lvt; 45 uS per um at 0.9 V, 69 at
* 1.0 V at ss_cold.  wp = 2 wn: at 0.9 V the two carry about equal shares at ss_cold.
* The PMOS has 4.7 times the NMOS's gate area, so its channel charge dominates what the
* gate injects when it opens: use these only where the node is at VCM when the gate opens
* (signal-independent, common mode) or where the node stays driven (bottom plates, opened
* after their top plates).
.subckt tgate_lvt A B EN ENB VDDD VSS wn=1 wp=2
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
XMP A ENB B VDDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
.ends tgate_lvt
