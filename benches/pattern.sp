sram8x8: checkerboard and inverse written and read back through precharged bitlines
.param tcyc=10n
.param tr=100p
.param cbl=10f
.csparam tcyc={tcyc}
VDD vdd 0 {vdd}
VSS vss 0 0
VNW vnw 0 {vdd}
VACT act 0 {vdd}

* phases: 8 write cycles, 8 read cycles, then the same with the inverse pattern
VWE we 0 PULSE(0 {vdd} 0 {tr} {tr} {8*tcyc-tr} {16*tcyc})
VRD rd 0 PULSE(0 {vdd} {8*tcyc} {tr} {tr} {8*tcyc-tr} {16*tcyc})
VPC pc 0 PULSE(0 {vdd} 0 {tr} {tr} {0.3*tcyc} {tcyc})
BPRE pre 0 v={v(pc)*v(rd)/vdd}

* data: row parity, flipped for the inverse pattern
VROW row 0 PULSE(0 {vdd} {tcyc} {tr} {tr} {tcyc-tr} {2*tcyc})
VINV inv 0 PWL(0 0 {16*tcyc} 0 {16*tcyc+tr} {vdd})
BDE de 0 v={v(row)+v(inv)-2*v(row)*v(inv)/vdd}
BDO do 0 v={vdd-v(de)}

* word lines: row r in cycles r, r+8, r+16 and r+24
VWL0 wl0 0 PULSE(0 {vdd} {0*tcyc+0.4*tcyc} {tr} {tr} {0.4*tcyc} {8*tcyc})
VWL1 wl1 0 PULSE(0 {vdd} {1*tcyc+0.4*tcyc} {tr} {tr} {0.4*tcyc} {8*tcyc})
VWL2 wl2 0 PULSE(0 {vdd} {2*tcyc+0.4*tcyc} {tr} {tr} {0.4*tcyc} {8*tcyc})
VWL3 wl3 0 PULSE(0 {vdd} {3*tcyc+0.4*tcyc} {tr} {tr} {0.4*tcyc} {8*tcyc})
VWL4 wl4 0 PULSE(0 {vdd} {4*tcyc+0.4*tcyc} {tr} {tr} {0.4*tcyc} {8*tcyc})
VWL5 wl5 0 PULSE(0 {vdd} {5*tcyc+0.4*tcyc} {tr} {tr} {0.4*tcyc} {8*tcyc})
VWL6 wl6 0 PULSE(0 {vdd} {6*tcyc+0.4*tcyc} {tr} {tr} {0.4*tcyc} {8*tcyc})
VWL7 wl7 0 PULSE(0 {vdd} {7*tcyc+0.4*tcyc} {tr} {tr} {0.4*tcyc} {8*tcyc})

* bitlines: write drivers and precharge switches, column c takes the data of its parity
.model swon sw vt={vdd/2} vh=0 ron=100 roff=1e12
.subckt colio bl blb d we pre vdd
SW1 bl d we 0 swon
BWB db 0 v={vdd-v(d)}
SW2 blb db we 0 swon
SP1 bl vdd pre 0 swon
SP2 blb vdd pre 0 swon
CB1 bl 0 {cbl}
CB2 blb 0 {cbl}
.ends
XIO0 bl0 blb0 de we pre vdd colio
XIO1 bl1 blb1 do we pre vdd colio
XIO2 bl2 blb2 de we pre vdd colio
XIO3 bl3 blb3 do we pre vdd colio
XIO4 bl4 blb4 de we pre vdd colio
XIO5 bl5 blb5 do we pre vdd colio
XIO6 bl6 blb6 de we pre vdd colio
XIO7 bl7 blb7 do we pre vdd colio

XA wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 act vnw vdd vss sram8x8

.control
set noaskquit
let tstop = 32*tcyc
let tmax = tcyc/20
tran 20p $&tstop 0 $&tmax
* read bit (r, c) of pattern p at the end of its word-line pulse; a bitline split under
* 50 mV counts as an error, as does a wrong sign
let errors = 0
let worst_mv = 1e6
foreach p 0 1
  foreach r 0 1 2 3 4 5 6 7
    let t = ($p*16 + 8 + $r + 0.75)*tcyc
    foreach c 0 1 2 3 4 5 6 7
      let vb = 0
      let vbb = 0
      meas tran vb find v(bl$c) at=$&t
      meas tran vbb find v(blb$c) at=$&t
      let split = vb - vbb
      let want = ($r + $c + $p) % 2
      let got = split gt 0
      let mv = abs(split)*1000
      if mv lt worst_mv
        let worst_mv = mv
      end
      if (got ne want) or (mv lt 50)
        let errors = errors + 1
        echo "pattern $p row $r column $c: split $&mv mV, want $&want"
      end
    end
  end
end
print errors worst_mv
.endc
.end
