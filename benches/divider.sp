rbb_divider: tap ratio and step response with the comparator on the taps
.param vnwstep=20m
.param tstep=100n
.csparam vnwstep={vnwstep}
.csparam tstep={tstep}
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VSS vss 0 0
VNW vnw 0 PWL(0 {1.5*vdd} {tstep} {1.5*vdd} {tstep+1n} {1.5*vdd+vnwstep} 2u {1.5*vdd+vnwstep})
XD vnw tapn tapd vddd vss rbb_divider
XC tapn tapd vss outp outn vdd vss rbb_comparator
.control
set noaskquit
op
* b/a against 1.5: b = TAPD/VDD, a = TAPN/VNW
let ratio_err_ppm = 1e6*((v(tapd)/v(vddd))/(v(tapn)/v(vnw))/1.5-1)
let ivnw_ua = -1e6*i(vnw)
let ivdd_ua = -1e6*i(vddd)
let tapn_mv = 1000*v(tapn)
let tapd_mv = 1000*v(tapd)
print ratio_err_ppm ivnw_ua ivdd_ua tapn_mv tapd_mv
set tapn0 = "$&v(tapn)"
set vnw0 = "$&v(vnw)"
tran 0.2n 1u
* the tap's final value follows VNW in the operating point's ratio
let fin = $tapn0*(1+vnwstep/$vnw0)
let late = time ge tstep
let off = (abs(v(tapn)-fin) gt 1m)*late
let tap_lag_ns = 1e9*(vecmax(off*time)-tstep)
let tap_lag_ns = tap_lag_ns*(tap_lag_ns gt 0)
print tap_lag_ns
.endc
.end
