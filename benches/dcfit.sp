dcfit: threshold, body effect and on-resistance of the pump's refill nfet and output pfet
* Device fit for the pump's hand analysis (analysis/pump_sizing.tcl). The hand analysis
* evaluates Vout = (N+1) VDD - N Vfall - N I/(f C); Vfall needs Vt(Vsb) in the body-effect
* form of System Integrated Circuit Engineering: Leakage Current Reduction Circuits, section 1
* (substrate-voltage dependence of the threshold):
*   Vt = Vt0 + gamma (sqrt(2psiF + Vsb) - sqrt(2psiF))
* and the switch's on-resistance per square at |Vgs| = VDD.
*
* Run only through `tclsh analysis/fit_devices.tcl sky130`, which writes a copy per corner with
* the three corner lines below replaced (model section, .temp, vdd) from
* signoff/rbbgen_sky130.limits.toml, and a .spiceinit with one thread and ngbehavior=hsa, as
* signoff's runs have (W and nf read differently without it). The .lib line below is a
* placeholder for that reason. It does not go through
* `signoff sim`: the fit holds no cell of the design, and the configuration has no bench for it.
*
* Devices: XMN is the refill switch XMNA of rbb_pump, XMP the output switch XMO of
* rbb_rectifier. fit_devices.tcl takes the model, L, W and nf of both from those cell lines and
* writes them into its copy, with the .param line of sizes, so the two lines below only show the
* cells as they were last fitted (nfet_01v8 L=0.15 W=4 nf=2, pfet_01v8_lvt L=0.35 W=16 nf=8, both
* with 2 um fingers, so one model bin each).
* Vt: constant current 100 nA x W/L at |Vds| = 0.1 V (chosen before any comparison with the pump
* bench: the switch stops moving charge when its current falls to a fixed small value, which is
* what a constant-current threshold means). The gm-max (linear extrapolation) threshold is
* printed beside it for reference only.
* Fit: least squares of the lecture notes' form over Vsb = 0 to 1.8 V, geometric grid over 2psiF
* from 1 mV to 3 V in 1 % steps, Vt0 and gamma in closed form at each step. The fitted 2psiF is
* an effective value of the fit, not the doping's 2 psiF. On a 0.15 um channel Vt(Vsb) bends
* more than the long-channel form: the nfet's best 2psiF is 80 to 240 mV, and the L=0.15
* pfet_01v8 that the output switch once was went to the grid's 1 mV end at ss, -40 C, where its
* Vt flattens above Vsb = 1.2 V (a grid that stopped at 50 mV pinned it there). The L=0.35 lvt
* pfet follows the form to within 0.6 mV rms. *_phi2_at_bound = 1 says the best point is an end
* of the grid.
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.temp 27
.param vdd=1.2
.csparam vddc={vdd}
.param w_n=4 l_n=0.15 w_p=16 l_p=0.35
.csparam wnc={w_n} lnc={l_n} wpc={w_p} lpc={l_p}

* nfet: source at 0, body at -Vsb
XMN dn gn 0 bn sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
VDN dn 0 0.1
VGN gn 0 0
VBN bn 0 0
* pfet: source at 0, body at +Vsb (|Vsb| as for the nfet)
XMP dp gp 0 bp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=8
VDP dp 0 -0.1
VGP gp 0 0
VBP bp 0 0

.control
set noaskquit
* 100 nA x W/L
let icn = 1e-7*wnc/lnc
let icp = 1e-7*wpc/lpc
set vsbs = ( 0 0.3 0.6 0.9 1.2 1.5 1.8 )
echo "vdd = $&vddc"

* ---- nfet: Vt at each Vsb ----
alter vdp dc = 0
set i = 0
foreach vsb $vsbs
  alter vbn dc = -$vsb
  dc vgn 0 1.8 0.005
  let id = -i(vdn)
  meas dc vtc find v(gn) when id=icn
  meas dc vtc10 find v(gn) when id=0.1*icn
  let gm = deriv(id)
  let gmx = vecmax(gm)
  let k = 0
  let kx = 0
  while k < length(gm)
    if gm[k] eq gmx
      let kx = k
    end
    let k = k + 1
  end
  * linear-extrapolation threshold at the gm peak, less Vds/2
  let vtg = v(gn)[kx] - id[kx]/gmx - 0.05
  let vsbmv = 1000*$vsb
  echo "n_vt_vsb$&vsbmv = $&vtc"
  echo "n_vtgm_vsb$&vsbmv = $&vtg"
  if $i eq 0
    let smv = 1000*(vtc - vtc10)
    echo "n_s_mvdec = $&smv"
  end
  set vt_$i = "$&vtc"
  let i = $i + 1
  set i = "$&i"
end
compose vsbv values $vsbs
compose vtv values $vt_0 $vt_1 $vt_2 $vt_3 $vt_4 $vt_5 $vt_6
set vtz = "$vt_0"
let best = 1e9
let p = 0.001
let plast = 0.001
while p < 3.0
  let x = sqrt(vsbv + p) - sqrt(p)
  let xm = mean(x)
  let vm = mean(vtv)
  let g = mean((x - xm)*(vtv - vm))/mean((x - xm)*(x - xm))
  let r = mean((vtv - vm - g*(x - xm))*(vtv - vm - g*(x - xm)))
  if r < best
    let best = r
    let bp = p
    let bg = g
    let bv = vm - g*xm
  end
  let plast = p
  let p = p*1.01
end
* 1 where the best 2psiF is the first or the last grid point
let atb = (bp le 0.001) + (bp ge plast)
let rmsmv = 1000*sqrt(best)
echo "n_vt0 = $&bv"
echo "n_gamma = $&bg"
echo "n_phi2 = $&bp"
echo "n_phi2_at_bound = $&atb"
echo "n_fit_rms_mv = $&rmsmv"
set nvtz = "$vtz"

* ---- pfet: |Vt| at each |Vsb| ----
alter vbn dc = 0
alter vdp dc = -0.1
set i = 0
foreach vsb $vsbs
  alter vbp dc = $vsb
  * Sweep on past Vgs = 0, because the lvt pfet at ff_hot still draws more than a tenth of
  * 100 nA x W/L there.
  dc vgp -1.8 0.3 0.005
  let id = i(vdp)
  let ag = -v(gp)
  meas dc vtc find ag when id=icp
  meas dc vtc10 find ag when id=0.1*icp
  * the sweep runs up in Vg, down in |Vgs|: gm = -d id / d Vg
  let gm = -deriv(id)
  let gmx = vecmax(gm)
  let k = 0
  let kx = 0
  while k < length(gm)
    if gm[k] eq gmx
      let kx = k
    end
    let k = k + 1
  end
  let vtg = ag[kx] - id[kx]/gmx - 0.05
  let vsbmv = 1000*$vsb
  echo "p_vt_vsb$&vsbmv = $&vtc"
  echo "p_vtgm_vsb$&vsbmv = $&vtg"
  if $i eq 0
    let smv = 1000*(vtc - vtc10)
    echo "p_s_mvdec = $&smv"
  end
  set vt_$i = "$&vtc"
  let i = $i + 1
  set i = "$&i"
end
compose vsbv values $vsbs
compose vtv values $vt_0 $vt_1 $vt_2 $vt_3 $vt_4 $vt_5 $vt_6
set vtz = "$vt_0"
let best = 1e9
let p = 0.001
let plast = 0.001
while p < 3.0
  let x = sqrt(vsbv + p) - sqrt(p)
  let xm = mean(x)
  let vm = mean(vtv)
  let g = mean((x - xm)*(vtv - vm))/mean((x - xm)*(x - xm))
  let r = mean((vtv - vm - g*(x - xm))*(vtv - vm - g*(x - xm)))
  if r < best
    let best = r
    let bp = p
    let bg = g
    let bv = vm - g*xm
  end
  let plast = p
  let p = p*1.01
end
* 1 where the best 2psiF is the first or the last grid point
let atb = (bp le 0.001) + (bp ge plast)
let rmsmv = 1000*sqrt(best)
echo "p_vt0 = $&bv"
echo "p_gamma = $&bg"
echo "p_phi2 = $&bp"
echo "p_phi2_at_bound = $&atb"
echo "p_fit_rms_mv = $&rmsmv"
set pvtz = "$vtz"

* ---- drain-induced barrier lowering: the same threshold at |Vds| = 0.4 V, Vsb = 0 ----
* The pump's switches run at |Vds| from near 0 to about 0.3 V, so the edge model moves Vt by
* dibl x (|Vds| - 0.1 V) from the fit's 0.1 V.
alter vbn dc = 0
alter vbp dc = 0
alter vdn dc = 0.4
dc vgn 0 1.8 0.005
let id = -i(vdn)
meas dc vtd find v(gn) when id=icn
let n_dibl = ($nvtz - vtd)/0.3
echo "n_dibl = $&n_dibl"
alter vdp dc = -0.4
dc vgp -1.8 0.3 0.005
let id = i(vdp)
let ag = -v(gp)
meas dc vtd find ag when id=icp
let p_dibl = ($pvtz - vtd)/0.3
echo "p_dibl = $&p_dibl"

* ---- on state at |Vgs| = VDD, |Vds| = 50 mV, Vsb = 0: on-resistance, mobility term, gate load ----
alter vbp dc = 0
alter vgn dc = $&vddc
alter vdn dc = 0.05
alter vgp dc = -$&vddc
alter vdp dc = -0.05
op
let idn = @m.xmn.msky130_fd_pr__nfet_01v8[id]
let idp = -@m.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
* per square: R x W/L
let n_ron_sq = 0.05/abs(idn)*wnc/lnc
let p_ron_sq = 0.05/abs(idp)*wpc/lpc
echo "n_ron_sq = $&n_ron_sq"
echo "p_ron_sq = $&p_ron_sq"
* kp = mu Cox from the triode law at this point, with the constant-current Vt at Vsb = 0
let n_kp = 1e6*abs(idn)/((wnc/lnc)*((vddc - $nvtz)*0.05 - 0.05*0.05/2))
echo "n_kp_uav2 = $&n_kp"
let p_kp = 1e6*abs(idp)/((wpc/lpc)*((vddc - $pvtz)*0.05 - 0.05*0.05/2))
echo "p_kp_uav2 = $&p_kp"
* drain junction of each device in the on state, for the flying node's parasitic estimate (the
* schematic gives no drain areas, so capbd is the model's default)
let n_cdb = 1e15*@m.xmn.msky130_fd_pr__nfet_01v8[capbd]
let p_cdb = 1e15*@m.xmp.msky130_fd_pr__pfet_01v8_lvt[capbd]
echo "n_cdb_ff = $&n_cdb"
echo "p_cdb_ff = $&p_cdb"
* total gate capacitance in the on state, overlap included: the gate's small-signal current at 1 MHz
alter vgn acmag = 1
ac lin 1 1e6 1e6
let n_cgg = 1e15*abs(imag(i(vgn)))/(2*pi*1e6)
echo "n_cgg_ff = $&n_cgg"
alter vgn acmag = 0
alter vgp acmag = 1
ac lin 1 1e6 1e6
let p_cgg = 1e15*abs(imag(i(vgp)))/(2*pi*1e6)
echo "p_cgg_ff = $&p_cgg"

* ---- mean gate capacitance over a switching, |Vgs| = 0 to VDD at Vds = 0, Vsb = 0 ----
* The gate charge that one switching moves, per volt (24 trapezoids of the same 1 MHz
* capacitance). A gate on a flying node is switched on and off by its swing, so this, not the
* on-state figure, is its load on that node.
alter vgp acmag = 0
alter vgn dc = 0
alter vgp dc = 0
alter vdn dc = 0
alter vdp dc = 0
set steps = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 )
alter vgn acmag = 1
set q = 0
set cprev = 0
foreach k $steps
  alter vgn dc = vddc*$k/24
  ac lin 1 1e6 1e6
  let cnow = abs(imag(i(vgn)))/(2*pi*1e6)
  let q = $q + ($cprev + cnow)/2*vddc/24*($k gt 0)
  set q = "$&q"
  set cprev = "$&cnow"
end
let n_cgmean = 1e15*$q/vddc
echo "n_cgmean_ff = $&n_cgmean"
alter vgn acmag = 0
alter vgn dc = 0
alter vgp acmag = 1
set q = 0
set cprev = 0
foreach k $steps
  alter vgp dc = -vddc*$k/24
  ac lin 1 1e6 1e6
  let cnow = abs(imag(i(vgp)))/(2*pi*1e6)
  let q = $q + ($cprev + cnow)/2*vddc/24*($k gt 0)
  set q = "$&q"
  set cprev = "$&cnow"
end
let p_cgmean = 1e15*$q/vddc
echo "p_cgmean_ff = $&p_cgmean"
.endc
.end
