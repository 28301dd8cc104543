* tgate: CMOS transmission gate, the one switch of ADAMOD's switched-capacitor paths.
* Ports: A B EN ENB VDDD VSS.  Conducts while EN is high (ENB low).
* Parameters wn, wp: widths in um (L is the minimum 0.15 um: least charge and least
* resistance per unit of gate area).  The PMOS is twice the NMOS so that the on-resistance
* stays flat from VREFN (0.4 V) to VREFP (1.4 V).
.subckt tgate A B EN ENB VDDD VSS wn=1 wp=2
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1
XMP A ENB B VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
.ends tgate
