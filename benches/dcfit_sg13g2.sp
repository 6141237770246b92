dcfit_sg13g2: threshold, body effect and on-resistance of sg13_lv_nmos and sg13_lv_pmos at the pump's sizes
* The SG13G2 twin of the SKY130 fit deck, with the same measures and the same figure names;
* the hand analysis reads both through analysis/fit_devices.tcl.
* Run only through `tclsh analysis/fit_devices.tcl sg13g2`, which writes a copy per corner with
* the model section, .temp and vdd replaced from signoff/rbbgen_sg13g2.limits.toml, and a
* .spiceinit that loads the kit's OSDI models with one thread and no ngbehavior setting (as
* signoff's SG13G2 runs do). The .lib line below is a placeholder for that reason.
*
* Devices: XMP is the output switch XMO of rbb_rectifier; fit_devices.tcl takes its model, l, w
* and ng from that cell line and writes them into its copy, with the .param line of sizes. XMN is
* a slice of the refill switch XMNA (w=16u ng=8) with the same 2 um fingers, w=4u ng=2, which the
* hand analysis scales by width. Both l=0.13u. PSP takes w as the total width of all fingers.
* Vt: constant current 100 nA x W/L at |Vds| = 0.1 V, gm-max threshold beside it for reference.
* Fit: least squares of Vt = Vt0 + gamma (sqrt(2psiF + Vsb) - sqrt(2psiF)) over Vsb = 0 to
* 1.8 V, geometric grid over 2psiF from 1 mV to 3 V in 1 % steps.
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.temp 27
.param vdd=0.9
.csparam vddc={vdd}
.param w_n=4 l_n=0.13 w_p=16 l_p=0.13
.csparam wnc={w_n} lnc={l_n} wpc={w_p} lpc={l_p}

* nmos: source at 0, body at -Vsb
XMN dn gn 0 bn sg13_lv_nmos w=4u l=0.13u ng=2
VDN dn 0 0.1
VGN gn 0 0
VBN bn 0 0
* pmos: source at 0, body at +Vsb (|Vsb| as for the nmos)
XMP dp gp 0 bp sg13_lv_pmos w=16u l=0.13u ng=8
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

* ---- nmos: Vt at each Vsb ----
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

* ---- pmos: |Vt| at each |Vsb| ----
alter vbn dc = 0
alter vdp dc = -0.1
set i = 0
foreach vsb $vsbs
  alter vbp dc = $vsb
  dc vgp -1.8 0 0.005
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
dc vgp -1.8 0 0.005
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
* drain currents from the sources, so no model-internal name is needed for them
let idn = abs(i(vdn))
let idp = abs(i(vdp))
* per square: R x W/L
let n_ron_sq = 0.05/idn*wnc/lnc
let p_ron_sq = 0.05/idp*wpc/lpc
echo "n_ron_sq = $&n_ron_sq"
echo "p_ron_sq = $&p_ron_sq"
* kp = mu Cox from the triode law at this point, with the constant-current Vt at Vsb = 0
let n_kp = 1e6*idn/((wnc/lnc)*((vddc - $nvtz)*0.05 - 0.05*0.05/2))
echo "n_kp_uav2 = $&n_kp"
let p_kp = 1e6*idp/((wpc/lpc)*((vddc - $pvtz)*0.05 - 0.05*0.05/2))
echo "p_kp_uav2 = $&p_kp"
* drain junction in the on state, as the SKY130 deck takes it
let n_cdb = 1e15*@n.xmn.nsg13_lv_nmos[cjd]
let p_cdb = 1e15*@n.xmp.nsg13_lv_pmos[cjd]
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
