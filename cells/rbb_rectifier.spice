* rbb_rectifier: one output switch of the cross-coupled pump, with its switched well.
* FLY  flying node of this branch (drain/source of the output switch)
* GATE the other branch's flying node, which turns the switch on while it rests at VDD
* VNW  pump output
* VSS  guard ring (substrate tap) around the well
* The well NWS goes to the higher of FLY and VNW through MW1/MW2, so no P+ region
* forward-biases it (the bulk replacement for the paper's clocked well, section 3.1.2).
.subckt rbb_rectifier FLY GATE VNW VSS
XMO FLY GATE VNW NWS sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 m=1
XMW1 NWS VNW FLY NWS sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMW2 NWS FLY VNW NWS sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
