wdac headroom of the unit sources and the folding node
.option reltol=1e-3
.param prf=-10
.param vrf={2*sqrt(2*50*1e-3*10**(prf/10))}

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias
XSAT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet

* RF, 50 OHM
VRF rfs 0 sin(0 {vrf} 500meg 0 0 0)
RRF rfs rf 50

* LO
VLOIP loip_s 0 pulse(0 {vdd} 0 80p 80p 0.92n 2n)
VLOIN loin_s 0 pulse({vdd} 0 0 80p 80p 0.92n 2n)
VLOQP loqp_s 0 pulse(0 {vdd} 0.5n 80p 80p 0.92n 2n)
VLOQN loqn_s 0 pulse({vdd} 0 0.5n 80p 80p 0.92n 2n)
RLOIP loip_s loip 50
RLOIN loin_s loin 50
RLOQP loqp_s loqp 50
RLOQN loqn_s loqn 50

* CONTROLS, EVERY SLICE ON
VON on 0 {vdd}
VOFF off 0 0
VBIF bif 0 {vdd}
VRSN rs_n 0 {vdd}

* WINDOW DAC WITH ITS LOADS
XRF rf rfg rfr vg 0 wdac_rf
XWDAC rfg rfr vg on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on vbp fp fn vcas vdda 0 wdac
XMIXI fp fn vcas loip loin off on on ifip ifin vdda 0 mixer
XMIXQ fp fn vcas loqp loqn off on on ifqp ifqn vdda 0 mixer
XCDACI ifip ifin topip topin bif off rs_n off off off off off off off off vdda 0 cdac
XCDACQ ifqp ifqn topqp topqn bif off rs_n off off off off off off off off vdda 0 cdac
.ic v(ifip)={vdd-0.2} v(ifin)={vdd-0.2} v(ifqp)={vdd-0.2} v(ifqn)={vdd-0.2}

* VDSAT REPLICAS
* Extracted devices are renumbered, so VDSAT is read from bench copies of the slice-0 unit
* source and input pair, moved to that slice's operating point after the first op.
XRU rdu rgu vdda vdda sg13_lv_pmos w=4u l=1u
XRP rdp rgp rsp rsp sg13_lv_pmos w=1u l=0.5u
VRGU rgu 0 0.6
VRDU rdu 0 0.7
VRSP rsp 0 0.8
VRGP rgp 0 0.2
VRDP rdp 0 0.4

.control
save v(vdda) v(vbp) v(vg) v(xwdac.xs0.u) v(xwdac.xs0.s) v(fp) v(fn)
op
let bias_gate = v(vbp)
let bias_drain = v(xwdac.xs0.u)
let pair_source = v(xwdac.xs0.s)
let pair_gate = v(vg)
let pair_drain = v(fp)
alter vrgu dc = bias_gate
alter vrdu dc = bias_drain
alter vrsp dc = pair_source
alter vrgp dc = pair_gate
alter vrdp dc = pair_drain
op
let vdsat_source = @n.xru.nsg13_lv_pmos[vdss]
let vdsat_pair = @n.xrp.nsg13_lv_pmos[vdss]
set vdsat_source = $&vdsat_source
set vdsat_pair = $&vdsat_pair
foreach level 10 5
  alterparam prf=-$level
  reset
  tran 20p 24n 0 20p
  let vds_source = vecmin(v(vdda) - v(xwdac.xs0.u))
  let vds_pair = vecmin(v(xwdac.xs0.s) - v(fp))
  let vds_pair_n = vecmin(v(xwdac.xs0.s) - v(fn))
  let source_margin = vds_source - $vdsat_source
  let fold_p = vds_pair - $vdsat_pair
  let fold_n = vds_pair_n - $vdsat_pair
  let fold_margin = fold_p * (fold_p le fold_n) + fold_n * (fold_p gt fold_n)
  echo "source_margin_v_m$level = $&source_margin"
  echo "fold_margin_v_m$level = $&fold_margin"
end
.endc
.end
