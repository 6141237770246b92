* rbb_rectifier
.subckt rbb_rectifier FLY GATE VNW NW VSS
* output switch and the two well switches, low-threshold so that the well follows the first lift
XMO FLY GATE VNW NW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=8 m=1
XMW1 NW VNW FLY NW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=6 m=1
XMW2 NW FLY VNW NW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=6 m=1
.ends
