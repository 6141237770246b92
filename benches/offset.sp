rbb_comparator: offset by binary search, preamplifier gain and headroom
.param vd=0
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
.control
set noaskquit

* preamplifier at the operating point, CLK low
alterparam vd=1m
reset
op
let dp1 = v(xc.dp)-v(xc.dn)
let vds_1 = min(v(xc.dn)-v(xc.tail), v(xc.dp)-v(xc.tail))
set dp1 = "$&dp1"
set vds1 = "$&vds_1"
alterparam vd=-1m
reset
op
let gain = ( $dp1 - v(xc.dp) + v(xc.dn) )/2m
let vds_2 = min(v(xc.dn)-v(xc.tail), v(xc.dp)-v(xc.tail))
let pair_vds_mv = 1000*min( $vds1 , vds_2)
let cm_mv = 1000*v(cm)
print gain pair_vds_mv cm_mv

* binary search over +-16 mV to 8 uV
set lo = -0.016
set hi = 0.016
set ok = 1
foreach end -0.016 0.016
  alterparam vd=$end
  reset
  tran 0.1n 60n 0 0.5n
  let late = time ge 58n
  let dec = vecmax((v(outp)-v(outn))*late)+vecmin((v(outp)-v(outn))*late)
  let dec = dec*$end
  if dec le 0
    set ok = 0
  end
end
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
* a search whose ends do not decide both ways prints the range's end (a failing figure)
if $ok eq 1
  let offset_mv = 1000*( $lo + $hi )/2
else
  let offset_mv = 16
end
print offset_mv
.endc
.end
