rbb_comparator: decision time 0.1 mV either side of the trip
.param vd=0
.param pre=0
.param tper=100n
VDD vdd 0 {vdd}
VSS vss 0 0
VCM cm 0 {5*vdd/6}
VIP inp cm {vd/2}
VIN cm inn {vd/2}
VCK clk 0 PULSE(0 {vdd} 20n 0.2n 0.2n {tper/2-0.2n} {tper})
XC inp inn clk outp outn vdd vss rbb_comparator
CP outp 0 5f
CN outn 0 5f
* preset: pre = 1 pushes OUTP high, -1 low, in the first 5 ns
IPRE 0 outp PULSE(0 {500u*pre} 1n 0.1n 0.1n 5n 1)
.control
set noaskquit

* trip: 12 decisions over +-5 mV, each read at the end of a 60 ns run
set lo = -0.005
set hi = 0.005
repeat 12
  let mid = ( $lo + $hi )/2
  set mid = "$&mid"
  alterparam vd=$mid
  reset
  tran 0.1n 60n 0 0.5n
  let late = time ge 58n
  let dec = vecmax((v(outp)-v(outn))*late)+vecmin((v(outp)-v(outn))*late)
  if dec gt 0
    set hi = $mid
  else
    set lo = $mid
  end
end
let trip_v = ( $lo + $hi )/2
set trip = "$&trip_v"
let trip_mv = 1000*trip_v
print trip_mv

* timed runs: above the trip OUTP rises, below it OUTN rises
let vup_v = ( $trip ) + 0.1m
let vdn_v = ( $trip ) - 0.1m
set vup = "$&vup_v"
set vdn = "$&vdn_v"
alterparam pre=-1
alterparam vd=$vup
reset
tran 0.1n 120n 0 0.5n
let hit = (v(outp) ge 0.9*v(vdd))*(time ge 20n)
let before = vecmax(v(outp)*(time ge 18n)*(time le 20n)) lt 0.1*v(vdd)[0]
let t_up_ns = 1e9*(vecmin(time*hit+120n*(1-hit))-20.1n)
let t_up_ns = t_up_ns*before+99.9*(1-before)
set t_up = "$&t_up_ns"
alterparam pre=1
alterparam vd=$vdn
reset
tran 0.1n 120n 0 0.5n
let hit = (v(outn) ge 0.9*v(vdd))*(time ge 20n)
let before = vecmax(v(outn)*(time ge 18n)*(time le 20n)) lt 0.1*v(vdd)[0]
let t_dn_ns = 1e9*(vecmin(time*hit+120n*(1-hit))-20.1n)
let t_dn_ns = t_dn_ns*before+99.9*(1-before)
let t_up_ns = $t_up
let t_decide_ns = max(t_up_ns, t_dn_ns)
print t_up_ns t_dn_ns t_decide_ns
.endc
.end
