rbb_pump alone: start-up from VNW = VDD into 200 pF and the sink, VNW held at 1.5 VDD - 50 mV, and the settled output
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
* Let ngspice choose the step, at most 2 ns, near the drive edges. The clocks' 200 ps edges are
* breakpoints. trtol is tightened from 7 to 1 because the peaks of stress_mv and fwd_mv last
* about a nanosecond, and the default tolerance reads them up to 3 % off.
.option trtol=1
.param tstepmax=2n
.param tstepfine=20p
.csparam iload={iload}
.csparam tper={tper}
.csparam cload={cload}
.csparam vtop={2*vdd}
.csparam tstepmax={tstepmax}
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
* the holding source: 1 TOhm away in the start-up run, 1 Ohm in the others
RH vnw vh {rhold}
VH vh 0 {vhold}
.ic v(vnw)={vdd}
.control
set noaskquit

* run lengths and windows, in periods
let t = 20*tper
set t_start = "$&t"
let t = 2*tper
set t_first = "$&t"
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

* start-up, open loop from VNW = VDD, 20 periods
tran $&tstepmax $t_start 0 $&tstepmax
let fwd_1 = v(xp.fa)-v(xp.nwa)
let fwd_2 = v(vnw)-v(xp.nwa)
let fwd_3 = v(xp.fb)-v(xp.nwb)
let fwd_4 = v(vnw)-v(xp.nwb)
let fwd_start = max(max(vecmax(fwd_1), vecmax(fwd_2)), max(vecmax(fwd_3), vecmax(fwd_4)))
let st_1 = max(abs(v(xp.fa)-v(xp.fb)), max(abs(v(xp.fa)-v(vdd)), abs(v(xp.fb)-v(vdd))))
let st_2 = max(max(abs(v(xp.fa)-v(vnw)), abs(v(xp.fb)-v(vnw))), max(abs(v(xp.nwa)-v(vnw)), abs(v(xp.nwb)-v(vnw))))
let st_3 = max(abs(v(xp.nwa)-v(xp.fa)), abs(v(xp.nwb)-v(xp.fb)))
let st_start = vecmax(max(st_1, max(st_2, st_3)))
set fwd_start_v = "$&fwd_start"
set st_start_v = "$&st_start"

* Repeat the first two periods with a 20 ps step. The forward bias peaks in a spike of well
* under a nanosecond after the first edges from rest, which the 2 ns run reads up to 8 % low.
reset
tran $&tstepfine $t_first 0 $&tstepfine
let fwd_1 = v(xp.fa)-v(xp.nwa)
let fwd_2 = v(vnw)-v(xp.nwa)
let fwd_3 = v(xp.fb)-v(xp.nwb)
let fwd_4 = v(vnw)-v(xp.nwb)
let fwd_first = max(max(vecmax(fwd_1), vecmax(fwd_2)), max(vecmax(fwd_3), vecmax(fwd_4)))
let st_1 = max(abs(v(xp.fa)-v(xp.fb)), max(abs(v(xp.fa)-v(vdd)), abs(v(xp.fb)-v(vdd))))
let st_2 = max(max(abs(v(xp.fa)-v(vnw)), abs(v(xp.fb)-v(vnw))), max(abs(v(xp.nwa)-v(vnw)), abs(v(xp.nwb)-v(vnw))))
let st_3 = max(abs(v(xp.nwa)-v(xp.fa)), abs(v(xp.nwb)-v(xp.fb)))
let st_first = vecmax(max(st_1, max(st_2, st_3)))
let fwd_start = max($fwd_start_v, fwd_first)
let st_start = max($st_start_v, st_first)
set fwd_start_v = "$&fwd_start"
set st_start_v = "$&st_start"

* held at 1.5 VDD - 50 mV through 1 Ohm, read over periods 10 to 15
* The first 10 periods start from a DC point with VNW forced to the holding level, which the
* pump never passes through, so fwd_held and stress leave them out too.
alterparam rhold=1
reset
tran $&tstepmax $t_held 0 $&tstepmax
meas tran iout_c integ i(vm) from=$t_from to=$t_held
meas tran idd_c integ i(vdd) from=$t_from to=$t_held
meas tran vhold_v avg v(vh) from=$t_from to=$t_held
meas tran vdd_v avg v(vdd) from=$t_from to=$t_held
* one branch transfer each: A in the first half of a period, B in the second
meas tran ia_c integ i(vm) from=$t_from to=$t_half
meas tran ib_c integ i(vm) from=$t_half to=$t_to
meas tran window_peak max i(vm) from=$t_from to=$t_to
meas tran window_edge_1 find i(vm) at=$t_from
meas tran window_edge_2 find i(vm) at=$t_half
meas tran window_edge_3 find i(vm) at=$t_to
let iout_a = iout_c/($t_held - $t_from)
let idd_a = idd_c/($t_held - $t_from)
let fwd_1 = v(xp.fa)-v(xp.nwa)
let fwd_2 = v(vnw)-v(xp.nwa)
let fwd_3 = v(xp.fb)-v(xp.nwb)
let fwd_4 = v(vnw)-v(xp.nwb)
* -1 V before period 10 keeps the start out of the maximum
let late = time ge $t_from
let fwdh = max(max(vecmax(fwd_1*late-1*(1-late)), vecmax(fwd_2*late-1*(1-late))), max(vecmax(fwd_3*late-1*(1-late)), vecmax(fwd_4*late-1*(1-late))))
let st_1 = max(abs(v(xp.fa)-v(xp.fb)), max(abs(v(xp.fa)-v(vdd)), abs(v(xp.fb)-v(vdd))))
let st_2 = max(max(abs(v(xp.fa)-v(vnw)), abs(v(xp.fb)-v(vnw))), max(abs(v(xp.nwa)-v(vnw)), abs(v(xp.nwb)-v(vnw))))
let st_3 = max(abs(v(xp.nwa)-v(xp.fa)), abs(v(xp.nwb)-v(xp.fb)))
let sth = vecmax(max(st_1, max(st_2, st_3))*late)
* the pump's current flows into VM's plus terminal, so i(vm) is positive
let iout_ua = 1e6*iout_a
let packet_mv = 1000*max(ia_c, ib_c)/cload
let window_edge_pct = 100*max(max(abs(window_edge_1), abs(window_edge_2)), abs(window_edge_3))/window_peak
let idd_ua = -1e6*idd_a
let eff_pct = 100*iout_a*vhold_v/(-idd_a*vdd_v)
set fwdh_v = "$&fwdh"
set sth_v = "$&sth"
print iout_ua packet_mv window_edge_pct idd_ua eff_pct

* settled output, open loop
* The output settles in tens of microseconds at ss_cold, so it is not waited for. Instead VNW is
* held, 5 periods to settle and 2 to read, at the level where the pump's own current equals
* iload. That level is kept in a bracket, from the held run to a first step two thirds of the
* way to 2 VDD, and narrowed by false position with the Illinois rule: when the same end moves
* twice in a row, the other end's current error is halved. Plain secant steps crawl along the
* bent curve of a weak pump. At most 8 steps, stopping within 0.2 % of iload or with the
* bracket under 0.5 mV.
set v_lo = "$&vhold_v"
let f = iout_a-iload
set f_lo = "$&f"
let v_next = vhold_v+(vtop-vhold_v)*2/3
set v_hi = "$&vtop"
set f_hi = 0
set side = 0
set v_try = "$&v_next"
set steps = 0
repeat 8
  alterparam vhold=$v_try
  reset
  tran $&tstepmax $t_search 0 $&tstepmax
  set v_run = "$v_try"
  meas tran settle_c integ i(vm) from=$t_settle to=$t_search
  let i_try = settle_c/($t_search - $t_settle)
  let count = $steps + 1
  set steps = "$&count"
  let settle_err_pct = 100*(i_try-iload)/iload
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

* the level of the last simulated step
let vout_mv = 1000*$v_run
* Void the run when the search has not converged, so that vout_mv is never a guess.
if abs(settle_err_pct) gt 1
  echo Error: no settled output: after $steps steps the pump is $&settle_err_pct % off iload
end

* ripple: the settled pump's charge about its mean over 2 periods, on the load capacitor
let window = time ge $t_settle
let ripple = (integ(i(vm))-i_try*time)/cload
let ripple_mv = 1000*(vecmax(ripple*window-1e3*(1-window))-vecmin(ripple*window+1e3*(1-window)))
let fwd_1 = v(xp.fa)-v(xp.nwa)
let fwd_2 = v(vnw)-v(xp.nwa)
let fwd_3 = v(xp.fb)-v(xp.nwb)
let fwd_4 = v(vnw)-v(xp.nwb)
let fwds = max(max(vecmax(fwd_1*window-1*(1-window)), vecmax(fwd_2*window-1*(1-window))), max(vecmax(fwd_3*window-1*(1-window)), vecmax(fwd_4*window-1*(1-window))))
let st_1 = max(abs(v(xp.fa)-v(xp.fb)), max(abs(v(xp.fa)-v(vdd)), abs(v(xp.fb)-v(vdd))))
let st_2 = max(max(abs(v(xp.fa)-v(vnw)), abs(v(xp.fb)-v(vnw))), max(abs(v(xp.nwa)-v(vnw)), abs(v(xp.nwb)-v(vnw))))
let st_3 = max(abs(v(xp.nwa)-v(xp.fa)), abs(v(xp.nwb)-v(xp.fb)))
let sts = vecmax(max(st_1, max(st_2, st_3))*window)
print vout_mv ripple_mv settle_err_pct

* the settled run counts as the end of the open-loop run
let fwd_open_mv = 1000*max($fwd_start_v, fwds)
let fwd_held_mv = 1000*$fwdh_v
let fwd_mv = max(fwd_open_mv, fwd_held_mv)
let stress_mv = 1000*max(max($st_start_v, $sth_v), sts)
print fwd_mv fwd_open_mv fwd_held_mv stress_mv
.endc
.end
