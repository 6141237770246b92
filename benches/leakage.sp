sram8x8: off-PFET channel current with the well at VDD and at 1.5 VDD
.param vnwend={vdd}
.param thold=5
.csparam thold={thold}

* ngspice's default gmin puts 1 pS across every junction, about 1.7 pA a PFET here and as
* much as the channel current at tt; 1 fS leaves the models' own junction current
.option gmin=1e-15

* Gear integration: the trapezoidal rule rings in the supply currents at the long steps
* of the hold, by about 2 uA at tt
.option method=gear

VDD vdd 0 {vdd}
VSS vss 0 0
VDDA vdda 0 {vdd}

* write every cell, then standby: bitlines at VDD, ACT low, the well stepped at 10 ns
VWL wl 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VD0 d0 0 PWL(0 0 4n 0 4.1n {vdd})
VACT act 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
VNW vnw 0 PWL(0 {vdd} 10n {vdd} 10.1n {vnwend})
VNWM vnw vnwa 0
XA wl wl wl wl wl wl wl wl vdd d0 vdd d0 vdd d0 vdd d0
+ d0 vdd d0 vdd d0 vdd d0 vdd act vnwa vdda vss sram8x8

* The source line settles through the junction and subthreshold currents alone, in about a
* second at ss_cold (2 s leave it 3 mV short of 20 s), so each run holds 5 s in 200 steps.
.control
set noaskquit
let tstep = thold/200
tran $&tstep $&thold 0
let ivdda_vdd_pa = -1e12*i(vdda)[length(time)-1]
let sl_vdd_mv = 1000*v(xa.sl)[length(time)-1]
print ivdda_vdd_pa sl_vdd_mv
show m : id vgs vds ibs ibd > show_vdd.txt
let vhigh = 1.5*v(vdd)[0]
alterparam vnwend=$&vhigh
reset
let tstep = thold/200
tran $&tstep $&thold 0
let ivdda_hi_pa = -1e12*i(vdda)[length(time)-1]
let ivnw_hi_pa = 1e12*i(vnwm)[length(time)-1]
let sl_hi_mv = 1000*v(xa.sl)[length(time)-1]
let vnw_hi_mv = 1000*v(vnw)[length(time)-1]
print ivdda_hi_pa ivnw_hi_pa sl_hi_mv vnw_hi_mv
show m : id vgs vds ibs ibd > show_hi.txt
.endc
.end
