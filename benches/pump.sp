rbb_pump alone: start-up from VNW = VDD into 200 pF and the sink, then VNW held at 1.5 VDD - 50 mV
* Ideal clocks, load capacitor, sink and holding source belong to the bench only.
* Run 1 (open loop): VNW starts at VDD, as when EN rises, and settles into 200 pF and iload;
*   vout_mv and ripple_mv are read over the last two cycles of 30 us (about 6 output time
*   constants at ss_cold), fwd over the whole run.
* Run 2 (held): VNW on a 1 Ohm source at 1.5 VDD - 50 mV; iout_ua, packet_mv, idd_ua and
*   eff_pct are read from 2 us to 3 us, on the current out of the pump's VNW port (VM), so
*   the sink does not count against the pump: the 6.9 uA row already holds the 5 uA load,
*   and the packet row is the whole charge of one transfer, as with no load. The first
*   microsecond is left out of fwd: it starts from a DC point with VNW forced to 1.66 V or
*   more, which the pump never passes through.
* stress_mv: the largest voltage across a gate or drain-source of the refill, output and well
*   switches (node pairs that one switch joins), over the open-loop run and the held run from 1 us.
.param iload=5u
.param tper=100n
.param vhold={1.5*vdd-0.05}
.param rhold=1e12
VDD vdd 0 {vdd}
VSS vss 0 0
VPA pha 0 PULSE(0 {vdd} 0 200p 200p {tper/2-200p} {tper})
VPB phb 0 PULSE({vdd} 0 0 200p 200p {tper/2-200p} {tper})
XP pha phb vnwp vdd vss rbb_pump
* ammeter on the pump's output: i(vm) is the pump's own current, whatever the sink takes
VM vnwp vnw 0
CL vnw 0 200p
IL vnw 0 {iload}
* the holding source: 1 TOhm away in the open-loop run, 1 Ohm in the held run
RH vnw vh {rhold}
VH vh 0 {vhold}
.ic v(vnw)={vdd}
.control
set noaskquit
tran 0.2n 30u
meas tran vout_v avg v(vnw) from=29.8u to=30u
meas tran ripple_v pp v(vnw) from=29.8u to=30u
* P+ to N-well bias of each rectifier: its flying node and VNW against its well
let fwd_1 = v(xp.fa)-v(xp.nwa)
let fwd_2 = v(vnw)-v(xp.nwa)
let fwd_3 = v(xp.fb)-v(xp.nwb)
let fwd_4 = v(vnw)-v(xp.nwb)
let fwdo = max(max(vecmax(fwd_1), vecmax(fwd_2)), max(vecmax(fwd_3), vecmax(fwd_4)))
* largest voltage across a gate or drain-source of the pump's switches (the cells' build rule:
* at most VDD plus its tolerance): every pair of nodes that one refill, output or well switch joins
let st_1 = max(abs(v(xp.fa)-v(xp.fb)), max(abs(v(xp.fa)-v(vdd)), abs(v(xp.fb)-v(vdd))))
let st_2 = max(max(abs(v(xp.fa)-v(vnw)), abs(v(xp.fb)-v(vnw))), max(abs(v(xp.nwa)-v(vnw)), abs(v(xp.nwb)-v(vnw))))
let st_3 = max(abs(v(xp.nwa)-v(xp.fa)), abs(v(xp.nwb)-v(xp.fb)))
let sto = vecmax(max(st_1, max(st_2, st_3)))
set sto_v = "$&sto"
let vout_mv = 1000*vout_v
let ripple_mv = 1000*ripple_v
print vout_mv ripple_mv
* carried into the held run as a number
set fwdo_v = "$&fwdo"
alterparam rhold=1
reset
tran 0.2n 3u
meas tran iout_a avg i(vm) from=2u to=3u
meas tran vhold_v avg v(vh) from=2u to=3u
meas tran vdd_v avg v(vdd) from=2u to=3u
* one branch transfer each: A in the first half of a period, B in the second
meas tran ia_c integ i(vm) from=2u to=2.05u
meas tran ib_c integ i(vm) from=2.05u to=2.1u
meas tran idd_a avg i(vdd) from=2u to=3u
let fwd_1 = v(xp.fa)-v(xp.nwa)
let fwd_2 = v(vnw)-v(xp.nwa)
let fwd_3 = v(xp.fb)-v(xp.nwb)
let fwd_4 = v(vnw)-v(xp.nwb)
* from 1 us on: the index of the first point past 1 us
let late = time ge 1u
let st_1 = max(abs(v(xp.fa)-v(xp.fb)), max(abs(v(xp.fa)-v(vdd)), abs(v(xp.fb)-v(vdd))))
let st_2 = max(max(abs(v(xp.fa)-v(vnw)), abs(v(xp.fb)-v(vnw))), max(abs(v(xp.nwa)-v(vnw)), abs(v(xp.nwb)-v(vnw))))
let st_3 = max(abs(v(xp.nwa)-v(xp.fa)), abs(v(xp.nwb)-v(xp.fb)))
let sth = vecmax(max(st_1, max(st_2, st_3))*late)
let fwdh = max(max(vecmax(fwd_1*late-1*(1-late)), vecmax(fwd_2*late-1*(1-late))), max(vecmax(fwd_3*late-1*(1-late)), vecmax(fwd_4*late-1*(1-late))))
* the pump's current flows into VM's plus terminal, so i(vm) is positive
let iout_ua = 1e6*iout_a
let packet_mv = 1000*max(ia_c, ib_c)/200p
let idd_ua = -1e6*idd_a
let eff_pct = 100*iout_a*vhold_v/(-idd_a*vdd_v)
let fwd_mv = 1000*max($fwdo_v, fwdh)
* the two parts of fwd_mv, to tell a start-up edge from the steady state
let fwd_open_mv = 1000*$fwdo_v
let fwd_held_mv = 1000*fwdh
let stress_mv = 1000*max($sto_v, sth)
print iout_ua packet_mv idd_ua eff_pct fwd_mv fwd_open_mv fwd_held_mv stress_mv
.endc
.end
