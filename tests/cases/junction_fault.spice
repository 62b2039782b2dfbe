* Planted junction faults for tests/test_junction.py (ports as the drivers: A Y VPWR VGND).
* An nfet's drain diffusion n1 (n+ in p-well at VGND) is kicked through a 1 pF capacitor by a node k that
* swings gain x A: the bench holds A at 0.45 V first, so at A's first fall k drops 0.9 V (junction_fault) or
* 0.09 V (junction_ok) and n1 follows it below ground (the fault's junction clamps it part way).
* The nfet is off (gate on VGND); 1 Gohm gives n1 its DC level (tau 1 ms).
* Y simply follows A (a controlled source), so the bench's load and output check see a working cell.

.subckt junction_fault A Y VPWR VGND
EY Y VGND A VGND 1
EK k VGND A VGND 2
CK k n1 1p
R1 n1 VGND 1G
X1 n1 VGND VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1755 pd=1.19 as=0.1755 ps=1.19 w=0.65 l=0.15
.ends

.subckt junction_ok A Y VPWR VGND
EY Y VGND A VGND 1
EK k VGND A VGND 0.2
CK k n1 1p
R1 n1 VGND 1G
X1 n1 VGND VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1755 pd=1.19 as=0.1755 ps=1.19 w=0.65 l=0.15
.ends
