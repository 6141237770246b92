rbb_divider: tap ratio and step response with the comparator on the taps
.param vnwstep=20m
.param tstep=100n
.param vddstep=20m
.param tdstep=500n
.csparam vnwstep={vnwstep}
.csparam tstep={tstep}
.csparam vddstep={vddstep}
.csparam tdstep={tdstep}
VDD vdd 0 {vdd}
VDDD vddd 0 PWL(0 {vdd} {tdstep} {vdd} {tdstep+1n} {vdd+vddstep} 2u {vdd+vddstep})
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
set tapd0 = "$&v(tapd)"
set vdd0 = "$&v(vddd)"
tran 0.2n 1u

* each tap's final value follows its rail in the operating point's ratio: VNW steps first,
* the divider's VDD 400 ns later
let fin = $tapn0*(1+vnwstep/$vnw0)
let window = (time ge tstep)*(time lt tdstep)
let off = (abs(v(tapn)-fin) gt 1m)*window
let tap_lag_ns = 1e9*(vecmax(off*time)-tstep)
let tap_lag_ns = tap_lag_ns*(tap_lag_ns gt 0)
let find = $tapd0*(1+vddstep/$vdd0)
let offd = (abs(v(tapd)-find) gt 1m)*(time ge tdstep)
let tapd_lag_ns = 1e9*(vecmax(offd*time)-tdstep)
let tapd_lag_ns = tapd_lag_ns*(tapd_lag_ns gt 0)
print tap_lag_ns tapd_lag_ns
.endc
.end
