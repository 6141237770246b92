* rbb_rectifier: one output switch of the cross-coupled pump, with its switched well.
* FLY  flying node of this branch (drain/source of the output switch)
* GATE the other branch's flying node, which turns the switch on while it rests at VDD
* VNW  pump output
* NW   the switched well, a port so that the pump's top cell labels it (bench probes of
*      the forward bias reach it after extraction and under a layout fault)
* VSS  guard ring (substrate tap) around the well
* The well NW goes to the higher of FLY and VNW through MW1/MW2, so no P+ region
* forward-biases it (the bulk replacement for the paper's clocked well, section 3.1.2).
* MW1/MW2 are 1.5 times as wide as the output switch so that the well follows the flying
* node through its lift while VNW is still low after EN rises (studies/pump_fwd_attempts.sh,
* attempts H and J; W=24 gave the lowest worst fwd_mv after extraction, doc/pump.md).
.subckt rbb_rectifier FLY GATE VNW NW VSS
XMO FLY GATE VNW NW sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 m=1
XMW1 NW VNW FLY NW sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6 m=1
XMW2 NW FLY VNW NW sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6 m=1
.ends
