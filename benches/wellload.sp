sram8x8_well: the reduced well load against the whole extracted array, charged by one current
.param iw=0.5u
.param tstop=0.4u
.csparam tstop={tstop}
VDD vdd 0 {vdd}
VSS vss 0 0

* write every cell, then standby: bitlines at VDD, ACT low
VWL wl 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VBLB blb 0 PWL(0 0 4n 0 4.1n {vdd})
VACT act 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
XA wl wl wl wl wl wl wl wl vdd vdd vdd vdd vdd vdd vdd vdd
+ blb blb blb blb blb blb blb blb act vnw1 vdd vss sram8x8
* the reduced load is a generated netlist with no layout, so the deck reads it itself
.include $ROOT/cells/sky130/sram8x8_well.spice
XR vnw2 vdd vss sram8x8_well

* both wells held at VDD, then released at 10 ns into the same current
.model swrel sw vt={vdd/2} vh=0 ron=10 roff=1e13
VREL rel 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
S1 vnw1 vdd rel 0 swrel
S2 vnw2 vdd rel 0 swrel
I1 0 vnw1 {iw}
I2 0 vnw2 {iw}

.control
set noaskquit
tran 0.5n $&tstop 0 5n
let level = 1.5*v(vdd)[0]
meas tran t1 when v(vnw1)=$&level rise=1
meas tran t2 when v(vnw2)=$&level rise=1
let t_full_ns = 1e9*(t1 - 10n)
let t_reduced_ns = 1e9*(t2 - 10n)
let err_pct = 100*(t_reduced_ns/t_full_ns - 1)
print t_full_ns t_reduced_ns err_pct

* both wells at the release against VDD, the larger error with its sign, rounded to 1 uV
meas tran vnw1_start find v(vnw1) at=10n
meas tran vnw2_start find v(vnw2) at=10n
let start_1 = vnw1_start-v(vdd)[0]
let start_2 = vnw2_start-v(vdd)[0]
let start_err = start_1
if abs(start_2) gt abs(start_1)
  let start_err = start_2
end
let vnw_start_mv = floor(1e6*start_err+0.5)/1000
print vnw_start_mv
.endc
.end
