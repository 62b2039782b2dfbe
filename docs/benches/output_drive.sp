* Output-device drive of the sleep-lean drivers against the kit's sky130_fd_sc_hd__inv_16, tt 25 C, VDD 0.45 V.
* On-current at |Vds| = VDD with each gate where the driver holds it: MN1/MP1 at the boosted level that
* `make grade LAB=lab3 CELL=cells/boot_conv` and `LAB=lab4 CELL=cells/boot_ee` print for sleep-lean at tt
* (v1n 580.6 mV, v1p -122.3 mV; vn 523.4 mV, vp -106.5 mV), inv_16's devices at VDD.
* Run: ngspice -b docs/benches/output_drive.sp   (needs $PDK_ROOT = /opt/pdk)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
* boot_conv sleep-lean MN1 (4 x 0.99 um nfet_01v8), gate v1n
Vd1 d1 0 0.45
Vg1 g1 0 0.5806
X1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=3.96 l=0.15
* boot_ee sleep-lean MN1, gate vn
Vd2 d2 0 0.45
Vg2 g2 0 0.5234
X2 d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=3.96 l=0.15
* inv_16 pull-down (16 x 0.65 um nfet_01v8), gate at VDD
Vd3 d3 0 0.45
Vg3 g3 0 0.45
X3 d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=10.4 l=0.15
* boot_conv sleep-lean MP1 (4 x 2.35 um pfet_01v8_hvt), gate v1p; source at 0, so gate-source = v1p - VDD
Vd4 d4 0 -0.45
Vg4 g4 0 -0.5723
X4 d4 g4 0 0 sky130_fd_pr__pfet_01v8_hvt w=9.4 l=0.15
* boot_ee sleep-lean MP1, gate vp
Vd5 d5 0 -0.45
Vg5 g5 0 -0.5565
X5 d5 g5 0 0 sky130_fd_pr__pfet_01v8_hvt w=9.4 l=0.15
* inv_16 pull-up (16 x 1.0 um pfet_01v8_hvt), gate at 0
Vd6 d6 0 -0.45
Vg6 g6 0 -0.45
X6 d6 g6 0 0 sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15
.control
op
print abs(i(vd1)) abs(i(vd2)) abs(i(vd3)) abs(i(vd4)) abs(i(vd5)) abs(i(vd6))
.endc
.end
