* A dynamically held inverter (Y = ~A): the pull-up's gate g is only kicked low by a coupling capacitor from A
* and leaks back to VPWR through 1 Tohm (20 ms); 10 Gohm on Y stands for the load's leakage.
.subckt dyn_inv A Y VPWR VGND
Xn Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
Xp Y g VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cc A g 20f
Rk g VPWR 1T
Rl Y VGND 10G
.ends
