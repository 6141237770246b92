* rbb_pump: two-branch cross-coupled charge pump, N = 1 (the plan's baseline, Charge pump).
* PHA, PHB  phases (VDD swing); PHA high lifts branch A, PHB high lifts branch B
* VNW       output to the array well
* FA, FB    flying nodes (MIM top plates); BA, BB driven bottom plates
* NWA, NWB  the rectifiers' switched wells
* Every gate and drain-source sees at most about VDD: the output switches' gates rest on
* the other branch's flying node, and the refill NMOS sources sit on VDD. The bench's
* stress_mv measures it: just after an edge the two flying nodes differ by VDD plus what
* the lifted one has not yet delivered, so the bottom plates move slowly enough (a few ns)
* for the switches to conduct during the edge.
.subckt rbb_pump PHA PHB VNW VDD VSS
* phase drivers: two inverters each; the second drives the stage capacitor with an edge of
* a few ns, weak on purpose (studies/pump_driver_sweep.sh: pump_stress and pump_fwd)
XD1PA DA PHA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD1NA DA PHA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XD2PA BA DA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 m=1
XD2NA BA DA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XD1PB DB PHB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD1NB DB PHB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XD2PB BB DB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 m=1
XD2NB BB DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
* stage capacitors, top plate on the flying node: 4 units of 16 x 16 um, about 2 pF per branch,
* from studies/pump_cap_sweep.sh (ss_cold current against the ff_hot packet, doc/pump.md)
XCA FA BA sky130_fd_pr__cap_mim_m3_1 W=16 L=16 m=4
XCB FB BB sky130_fd_pr__cap_mim_m3_1 W=16 L=16 m=4
* cross-coupled refill switches: each flying node is refilled to VDD while the other is lifted
XMNA FA FB VDD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 m=1
XMNB FB FA VDD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 m=1
* output switches with their switched wells
XRA FA FB VNW NWA VSS rbb_rectifier
XRB FB FA VNW NWB VSS rbb_rectifier
.ends
