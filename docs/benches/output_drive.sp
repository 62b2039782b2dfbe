* Output-device drive of the sleep-lean drivers against the kit's sky130_fd_sc_hd__inv_16, tt 25 C, VDD 0.45 V.
* On-current at |Vds| = VDD with each gate where the driver holds it: MN1/MP1 at the boosted level that
* `make grade LAB=lab3 CELL=cells/boot_conv` and `LAB=lab4 CELL=cells/boot_ee` print for sleep-lean at tt
* (v1n 580.6 mV, v1p -122.3 mV; vn 523.4 mV, vp -106.5 mV), inv_16's devices at VDD.
* Each group is its drawn fingers (the models pick their bin from each instance's width: one device of the
* total width is another device). Run: ngspice -b docs/benches/output_drive.sp   (needs $PDK_ROOT = /opt/pdk)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
* boot_conv sleep-lean MN1 (4 x 0.99 um nfet_01v8), gate v1n
Vd1 d1 0 0.45
Vg1 g1 0 0.5806
X1a d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
X1b d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
X1c d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
X1d d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
* boot_ee sleep-lean MN1 (4 x 0.99 um), gate vn
Vd2 d2 0 0.45
Vg2 g2 0 0.5234
X2a d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
X2b d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
X2c d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
X2d d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=0.99 l=0.15
* inv_16 pull-down (16 x 0.65 um nfet_01v8), gate at VDD
Vd3 d3 0 0.45
Vg3 g3 0 0.45
X3a d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3b d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3c d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3d d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3e d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3f d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3g d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3h d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3i d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3j d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3k d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3l d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3m d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3n d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3o d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3p d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* boot_conv sleep-lean MP1 (4 x 2.35 um pfet_01v8_hvt), gate v1p; source at 0, so gate-source = v1p - VDD
Vd4 d4 0 -0.45
Vg4 g4 0 -0.5723
X4a d4 g4 0 0 sky130_fd_pr__pfet_01v8_hvt w=2.35 l=0.15
X4b d4 g4 0 0 sky130_fd_pr__pfet_01v8_hvt w=2.35 l=0.15
X4c d4 g4 0 0 sky130_fd_pr__pfet_01v8_hvt w=2.35 l=0.15
X4d d4 g4 0 0 sky130_fd_pr__pfet_01v8_hvt w=2.35 l=0.15
* boot_ee sleep-lean MP1 (4 x 2.35 um), gate vp
Vd5 d5 0 -0.45
Vg5 g5 0 -0.5565
X5a d5 g5 0 0 sky130_fd_pr__pfet_01v8_hvt w=2.35 l=0.15
X5b d5 g5 0 0 sky130_fd_pr__pfet_01v8_hvt w=2.35 l=0.15
X5c d5 g5 0 0 sky130_fd_pr__pfet_01v8_hvt w=2.35 l=0.15
X5d d5 g5 0 0 sky130_fd_pr__pfet_01v8_hvt w=2.35 l=0.15
* inv_16 pull-up (16 x 1.0 um pfet_01v8_hvt), gate at 0
Vd6 d6 0 -0.45
Vg6 g6 0 -0.45
X6a d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6b d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6c d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6d d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6e d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6f d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6g d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6h d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6i d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6j d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6k d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6l d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6m d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6n d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6o d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X6p d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.control
op
print abs(i(vd1)) abs(i(vd2)) abs(i(vd3)) abs(i(vd4)) abs(i(vd5)) abs(i(vd6))
.endc
.end
