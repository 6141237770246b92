rbb_pump alone: three starts into 200 pF and the sink, VNW held at 1.5 VDD - 50 mV, and the settled output
* Ideal clocks, load capacitor, sink and holding source belong to the bench only.
* All figures are read over whole clock periods, so the bench holds at any tper.
* iout_ua, packet_mv, idd_ua and eff_pct are read on the current out of the pump's VNW port
* (VM), so the sink does not count against the pump: the 6.9 uA row already holds the 5 uA
* load, and the packet row is the whole charge of one transfer, as with no load.
.param iload=5u
.param tper=100n
.param cload=200p
.param vhold={1.5*vdd-0.05}
.param rhold=1e12
.param vstart={vdd}
* Let ngspice choose the step, at most 2 ns, near the drive edges. The clocks' 200 ps edges are
* breakpoints. trtol is tightened from 7 to 1 because the peaks of stress_mv and fwd_mv last
* about a nanosecond, and the default tolerance reads them up to 3 % off. The first lift of each
* start runs two periods at 200 ps, and its first 55 ns again at 20 ps: the forward bias after a
* start peaks either in a spike about 1 ns after one of the first two edges, or in a plateau of
* tens of nanoseconds that 200 ps reads within 0.1 mV.
.option trtol=1
.param tstepmax=2n
.param tstepmid=200p
.param tstepfine=20p
.csparam iload={iload}
.csparam tper={tper}
.csparam cload={cload}
.csparam vtop={2*vdd}
.csparam vnom={vdd}
.csparam tstepmax={tstepmax}
.csparam tstepmid={tstepmid}
.csparam tstepfine={tstepfine}
VDD vdd 0 {vdd}
VSS vss 0 0
VPA pha 0 PULSE(0 {vdd} 0 200p 200p {tper/2-200p} {tper})
VPB phb 0 PULSE({vdd} 0 0 200p 200p {tper/2-200p} {tper})
XP pha phb vnwp vdd vss rbb_pump
* ammeter on the pump's output: i(vm) is the pump's own current, whatever the sink takes
VM vnwp vnw 0
CL vnw 0 {cload}
IL vnw 0 {iload}
* the holding source: 1 TOhm away in the start runs, 1 Ohm in the others
RH vnw vh {rhold}
VH vh 0 {vhold}
* Every run starts from a stated VNW and a stated state of the storage nodes: the operating
* point with VNW held at the start through 1 Ohm, or VDD on all four after EN falls.
.param ic_fa={vdd} ic_fb={vdd} ic_nwa={vdd} ic_nwb={vdd}
.ic v(vnw)={vstart} v(xp.fa)={ic_fa} v(xp.fb)={ic_fb} v(xp.nwa)={ic_nwa} v(xp.nwb)={ic_nwb}
* Guess the driver nodes too. Without guesses the operating point of the extracted SG13G2 pump
* at ss, -40 C, 0.945 V failed gmin and source stepping and started VNW at -0.24 V.
.nodeset v(xp.fa)={vdd} v(xp.fb)={vdd} v(xp.nwa)={vdd} v(xp.nwb)={vdd}
.nodeset v(xp.ba)=0 v(xp.bb)={vdd} v(xp.da)={vdd} v(xp.db)=0
.control
set noaskquit

* forward bias and stress over a window w (1 inside, 0 outside)
define fwdpk(fa, fb, nwa, nwb, vn, w) max(max(vecmax((fa-nwa)*w-(1-w)), vecmax((vn-nwa)*w-(1-w))), max(vecmax((fb-nwb)*w-(1-w)), vecmax((vn-nwb)*w-(1-w))))
define stresspk(fa, fb, nwa, nwb, vn, vd, w) vecmax(w*max(max(abs(fa-fb), max(abs(fa-vd), abs(fb-vd))), max(max(max(abs(fa-vn), abs(fb-vn)), max(abs(nwa-vn), abs(nwb-vn))), max(abs(nwa-fa), abs(nwb-fb)))))

* run lengths and windows, in periods
let t = 20*tper
set t_start = "$&t"
let t = 2*tper
set t_first = "$&t"
* both edges of the first period and the spikes after them
let t = 0.55*tper
set t_edge = "$&t"
let t = 15*tper
set t_held = "$&t"
let t = 10*tper
set t_from = "$&t"
let t = 10.5*tper
set t_half = "$&t"
let t = 11*tper
set t_to = "$&t"
let t = 5*tper
set t_settle = "$&t"
let t = 7*tper
set t_search = "$&t"

* VNW at t = 0 against the start each run states; the largest error is kept, with its sign
set start_err = 0

* idle start: the operating point with VNW held at VDD
set level = "$&vnom"
alterparam rhold=1
alterparam vhold=$level
alterparam vstart=$level
reset
op
foreach node fa fb nwa nwb
  let s = v(xp.$node)
  alterparam ic_$node=$&s
end

* open loop from the idle start, 20 periods
alterparam rhold=1e12
reset
tran $&tstepmax $t_start 0 $&tstepmax
let whole = time ge 0
let fwd_a = fwdpk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), whole)
let st_a = stresspk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), v(vdd), whole)
set fwd_idle_v = "$&fwd_a"
set st_idle_v = "$&st_a"
let err = v(vnw)[0]-$level
if abs(err) gt abs($start_err)
  set start_err = "$&err"
end

* first lift from the idle start
reset
tran $&tstepmid $t_first 0 $&tstepmid
let whole = time ge 0
let fwd_a = max($fwd_idle_v, fwdpk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), whole))
let st_a = max($st_idle_v, stresspk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), v(vdd), whole))
set fwd_idle_v = "$&fwd_a"
set st_idle_v = "$&st_a"
reset
tran $&tstepfine $t_edge 0 $&tstepfine
let whole = time ge 0
let fwd_a = max($fwd_idle_v, fwdpk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), whole))
let st_a = max($st_idle_v, stresspk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), v(vdd), whole))
set fwd_idle_v = "$&fwd_a"
set st_idle_v = "$&st_a"

* first lift from the state that EN falling leaves: flying nodes and wells at VDD
foreach node fa fb nwa nwb
  alterparam ic_$node=$level
end
reset
tran $&tstepmid $t_first 0 $&tstepmid
let whole = time ge 0
let fwd_a = fwdpk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), whole)
let st_a = stresspk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), v(vdd), whole)
set fwd_fall_v = "$&fwd_a"
set st_fall_v = "$&st_a"
let err = v(vnw)[0]-$level
if abs(err) gt abs($start_err)
  set start_err = "$&err"
end
reset
tran $&tstepfine $t_edge 0 $&tstepfine
let whole = time ge 0
let fwd_a = max($fwd_fall_v, fwdpk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), whole))
let st_a = max($st_fall_v, stresspk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), v(vdd), whole))
set fwd_fall_v = "$&fwd_a"
set st_fall_v = "$&st_a"

* first lift from VNW = VDD - 50 mV, the lowest start that the detector releases
let v = vnom-0.05
set level = "$&v"
alterparam rhold=1
alterparam vhold=$level
alterparam vstart=$level
reset
op
foreach node fa fb nwa nwb
  let s = v(xp.$node)
  alterparam ic_$node=$&s
end
alterparam rhold=1e12
reset
tran $&tstepmid $t_first 0 $&tstepmid
let whole = time ge 0
let fwd_a = fwdpk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), whole)
let st_a = stresspk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), v(vdd), whole)
set fwd_low_v = "$&fwd_a"
set st_low_v = "$&st_a"
let err = v(vnw)[0]-$level
if abs(err) gt abs($start_err)
  set start_err = "$&err"
end
reset
tran $&tstepfine $t_edge 0 $&tstepfine
let whole = time ge 0
let fwd_a = max($fwd_low_v, fwdpk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), whole))
let st_a = max($st_low_v, stresspk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), v(vdd), whole))
set fwd_low_v = "$&fwd_a"
set st_low_v = "$&st_a"

* held at 1.5 VDD - 50 mV through 1 Ohm, read over periods 10 to 15
* The run starts from a DC point with VNW forced to the holding level, which the pump never
* passes through, so fwd_held and stress leave out the periods before the read window too.
let v = 1.5*vnom-0.05
set level = "$&v"
alterparam rhold=1
alterparam vhold=$level
alterparam vstart=$level
reset
op
foreach node fa fb nwa nwb
  let s = v(xp.$node)
  alterparam ic_$node=$&s
end
reset
tran $&tstepmax $t_held 0 $&tstepmax

* Hold 80 periods and read the last 5 where the current still drifts. At sf and -40 C a well
* creeps up towards the lifted flying node with a time constant of about 18 periods, and the
* current falls with it: 7.04 uA over periods 10 to 15, 6.81 uA over 55 to 60 and 6.79 uA over
* 115 to 120 at sf_cold. A drift above 0.1 % between periods 5 to 10 and 10 to 15 marks it.
meas tran drift_c integ i(vm) from=$t_settle to=$t_from
meas tran iout_c integ i(vm) from=$t_from to=$t_held
let held_drift_pct = 100*(iout_c-drift_c)/iout_c
set drift_v = "$&held_drift_pct"
let held_periods = 15
if abs(held_drift_pct) gt 0.1
  let t = 80*tper
  set t_held = "$&t"
  let t = 75*tper
  set t_from = "$&t"
  let t = 75.5*tper
  set t_half = "$&t"
  let t = 76*tper
  set t_to = "$&t"
  reset
  tran $&tstepmax $t_held 0 $&tstepmax
  meas tran iout_c integ i(vm) from=$t_from to=$t_held
  let held_periods = 80
end
set held_periods_v = "$&held_periods"
meas tran idd_c integ i(vdd) from=$t_from to=$t_held
* one branch transfer each: A in the first half of a period, B in the second
meas tran ia_c integ i(vm) from=$t_from to=$t_half
meas tran ib_c integ i(vm) from=$t_half to=$t_to
meas tran window_edge_1 find i(vm) at=$t_from
meas tran window_edge_2 find i(vm) at=$t_half
meas tran window_edge_3 find i(vm) at=$t_to
let iout_a = iout_c/($t_held - $t_from)
let idd_a = idd_c/($t_held - $t_from)
let late = time ge $t_from
let fwdh = fwdpk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), late)
let sth = stresspk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), v(vdd), late)
let err = v(vnw)[0]-$level
if abs(err) gt abs($start_err)
  set start_err = "$&err"
end
* the pump's current flows into VM's plus terminal, so i(vm) is positive
let iout_ua = 1e6*iout_a
let packet_mv = 1000*max(ia_c, ib_c)/cload
let window = (time ge $t_from)*(time le $t_to)
let window_peak = vecmax(i(vm)*window)
let window_edge_pct = 100*max(max(abs(window_edge_1), abs(window_edge_2)), abs(window_edge_3))/window_peak
let idd_ua = -1e6*idd_a
let eff_pct = 100*iout_a*$level/(-idd_a*vnom)
set fwdh_v = "$&fwdh"
set sth_v = "$&sth"
let held_drift_pct = $drift_v
let held_periods = $held_periods_v
print iout_ua packet_mv window_edge_pct idd_ua eff_pct held_drift_pct held_periods

* settled output, open loop
* The output settles in tens of microseconds at ss_cold, so it is not waited for. Instead VNW is
* held, 5 periods to settle and 2 to read, at the level where the pump's own current equals
* iload. That level is kept in a bracket, from the held run to a first step two thirds of the
* way to 2 VDD, and narrowed by false position with the Illinois rule: when the same end moves
* twice in a row, the other end's current error is halved. Plain secant steps crawl along the
* bent curve of a weak pump. At most 8 steps, stopping within 0.2 % of iload or with the
* bracket under 0.5 mV.
set v_lo = "$level"
let f = iout_a-iload
set f_lo = "$&f"
let v_next = $level+(vtop-$level)*2/3
set v_hi = "$&vtop"
set f_hi = 0
set side = 0
set v_try = "$&v_next"
set steps = 0
repeat 8
  alterparam vhold=$v_try
  alterparam vstart=$v_try
  reset
  op
  foreach node fa fb nwa nwb
    let s = v(xp.$node)
    alterparam ic_$node=$&s
  end
  reset
  tran $&tstepmax $t_search 0 $&tstepmax
  set v_run = "$v_try"
  meas tran settle_c integ i(vm) from=$t_settle to=$t_search
  let i_try = settle_c/($t_search - $t_settle)
  let count = $steps + 1
  set steps = "$&count"
  let settle_err_pct = 100*(i_try-iload)/iload
  let err = v(vnw)[0]-$v_run
  if abs(err) gt abs($start_err)
    set start_err = "$&err"
  end
  let f = i_try-iload
  if f gt 0
    set v_lo = "$v_run"
    set f_lo = "$&f"
    if $side = 1
      let half = $f_hi/2
      set f_hi = "$&half"
    end
    set side = 1
  else
    set v_hi = "$v_run"
    set f_hi = "$&f"
    if $side = 2
      let half = $f_lo/2
      set f_lo = "$&half"
    end
    set side = 2
  end
  let width = $v_hi - $v_lo
  if (abs(settle_err_pct) lt 0.2) or (width lt 0.5m)
    break
  end
  let v_next = $v_lo + $f_lo*($v_hi - $v_lo)/($f_lo - $f_hi)
  set v_try = "$&v_next"
end

* The level of the last simulated step. A search that has not converged still prints it, and
* settle_err_pct, judged by its own row, fails the run instead of voiding it.
let vout_mv = 1000*$v_run

* ripple: the settled pump's charge about its mean over 2 periods, on the load capacitor
let window = time ge $t_settle
let ripple = (integ(i(vm))-i_try*time)/cload
let ripple_mv = 1000*(vecmax(ripple*window-1e3*(1-window))-vecmin(ripple*window+1e3*(1-window)))
let fwds = fwdpk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), window)
let sts = stresspk(v(xp.fa), v(xp.fb), v(xp.nwa), v(xp.nwb), v(vnw), v(vdd), window)
print vout_mv ripple_mv settle_err_pct

* idle start: the settled run counts as the end of its open loop
let fwd_open_mv = 1000*max($fwd_idle_v, fwds)
let fwd_held_mv = 1000*$fwdh_v
let fwd_mv = max(fwd_open_mv, fwd_held_mv)
let stress_mv = 1000*max(max($st_idle_v, $sth_v), sts)
print fwd_mv fwd_open_mv fwd_held_mv stress_mv

* the other two starts, and the worst of the three
let fwd_fall_mv = 1000*$fwd_fall_v
let stress_fall_mv = 1000*$st_fall_v
let fwd_low_mv = 1000*$fwd_low_v
let stress_low_mv = 1000*$st_low_v
let fwd_worst_mv = max(fwd_mv, max(fwd_fall_mv, fwd_low_mv))
let stress_worst_mv = max(stress_mv, max(stress_fall_mv, stress_low_mv))
* rounded to 1 uV, so that a clean start prints 0 and not a residue such as 4e-13
let vnw_start_mv = floor(1e6*$start_err+0.5)/1000
print fwd_fall_mv stress_fall_mv fwd_low_mv stress_low_mv fwd_worst_mv stress_worst_mv vnw_start_mv
.endc
.end
