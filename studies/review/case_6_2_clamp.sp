review case 6.2: can a PMOS clamp (gate at 0, well on VNW) keep VNW within 300 mV of a 10 us VDD ramp?
* Study deck for the second review of the plan, case 6.2 (power-up with EN low). The clamp is not
* built yet (design:cell:rbb_clamp); this is the one device the plan describes, at ss, -40 C, with
* the 200 pF well load, at 20 um and at 200 um (m=10). Run: ngspice -b studies/review/case_6_2_clamp.sp
* (one thread, about 30 s). It prints fwd_max_mv (largest VDD - VNW) for each width.
.lib "/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice" ss
.temp -40
VDD vdd 0 PWL(0 0 10u 1.14 30u 1.14)
XC1 vnw1 0 vdd vnw1 sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 m=1
CL1 vnw1 0 200p
XC2 vnw2 0 vdd vnw2 sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 m=10
CL2 vnw2 0 200p
.control
set noaskquit
tran 10n 30u
let f1 = 1000*(v(vdd)-v(vnw1))
let f2 = 1000*(v(vdd)-v(vnw2))
let fwd_max_mv_w20 = vecmax(f1)
let fwd_max_mv_w200 = vecmax(f2)
echo "fwd_max_mv_w20 = $&fwd_max_mv_w20"
echo "fwd_max_mv_w200 = $&fwd_max_mv_w200"
.endc
.end
