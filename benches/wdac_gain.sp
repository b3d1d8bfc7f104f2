wdac and mixer gain and phase per window code

* At the default reltol of 1e-3 the code-1 point moved by up to 0.9 dB between netlists
* that differed only in their bias cell, so the 1 GHz spread read noise.
.option reltol=1e-4

.param flo=0.5e9
.param prf=-10
.param vrf={2*sqrt(2*50*1e-3*10**(prf/10))}
.param tlo={1/flo}

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
IBIAS vdda ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias

* RF SOURCE, 50 OHM
VRF rfs 0 sin(0 {vrf} {flo} 0 0 0)
RRF rfs rf 50

* LO, 50 OHM AND 80 PS EDGES
VLOIP loip_s 0 pulse(0 {vdd} 0 80p 80p {tlo/2-80p} {tlo})
VLOIN loin_s 0 pulse({vdd} 0 0 80p 80p {tlo/2-80p} {tlo})
VLOQP loqp_s 0 pulse(0 {vdd} {tlo/4} 80p 80p {tlo/2-80p} {tlo})
VLOQN loqn_s 0 pulse({vdd} 0 {tlo/4} 80p 80p {tlo/2-80p} {tlo})
RLOIP loip_s loip 50
RLOIN loin_s loin 50
RLOQP loqp_s loqp 50
RLOQN loqn_s loqn 50

* CONTROL LEVELS
VINT int 0 {vdd}
VCHOP chop 0 0
VBIF bif 0 {vdd}
VENN en_n 0 0
VRSN rs_n 0 {vdd}
VD d0 0 0

VT0 t0 0 pwl(0 0 2e-08 0 2.01e-08 {vdd} 4.4e-08 {vdd} 4.41e-08 {vdd} 6.8e-08 {vdd} 6.81e-08 {vdd} 9.2e-08 {vdd} 9.21e-08 {vdd} 1.16e-07 {vdd} 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT1 t1 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 {vdd} 6.8e-08 {vdd} 6.81e-08 {vdd} 9.2e-08 {vdd} 9.21e-08 {vdd} 1.16e-07 {vdd} 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT2 t2 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 {vdd} 9.2e-08 {vdd} 9.21e-08 {vdd} 1.16e-07 {vdd} 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT3 t3 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 {vdd} 9.2e-08 {vdd} 9.21e-08 {vdd} 1.16e-07 {vdd} 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT4 t4 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 {vdd} 1.16e-07 {vdd} 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT5 t5 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 {vdd} 1.16e-07 {vdd} 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT6 t6 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 {vdd} 1.16e-07 {vdd} 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT7 t7 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 {vdd} 1.16e-07 {vdd} 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT8 t8 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT9 t9 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT10 t10 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT11 t11 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT12 t12 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT13 t13 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT14 t14 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT15 t15 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 {vdd} 1.4e-07 {vdd} 1.401e-07 {vdd})
VT16 t16 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT17 t17 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT18 t18 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT19 t19 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT20 t20 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT21 t21 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT22 t22 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT23 t23 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT24 t24 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT25 t25 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT26 t26 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT27 t27 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT28 t28 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT29 t29 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})
VT30 t30 0 pwl(0 0 2e-08 0 2.01e-08 0 4.4e-08 0 4.41e-08 0 6.8e-08 0 6.81e-08 0 9.2e-08 0 9.21e-08 0 1.16e-07 0 1.161e-07 0 1.4e-07 0 1.401e-07 {vdd})

* DEVICE UNDER TEST
XRF rf rfg rfr vg 0 wdac_rf
XWDAC rfg rfr vg t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vbp fp fn vcas vdda 0 wdac
XMIXI fp fn vcas loip loin chop int int mip min vdda 0 mixer
XMIXQ fp fn vcas loqp loqn chop int int mqp mqn vdda 0 mixer

XSAT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet

* CURRENT SENSE INTO THE CDAC LOADS
VSIP mip ifip 0
VSIN min ifin 0
VSQP mqp ifqp 0
VSQN mqn ifqn 0
XCDACI ifip ifin topip topin bif en_n rs_n d0 d0 d0 d0 d0 d0 d0 d0 vdda 0 cdac
XCDACQ ifqp ifqn topqp topqn bif en_n rs_n d0 d0 d0 d0 d0 d0 d0 d0 vdda 0 cdac
.ic v(ifip)={vdd-0.15} v(ifin)={vdd-0.15} v(ifqp)={vdd-0.15} v(ifqn)={vdd-0.15}

.control
set num_threads=1
save i(vsip) i(vsin) i(vsqp) i(vsqn)
foreach freq 500mhz 1ghz
  if $freq eq 1ghz
    alterparam flo=1e9
    reset
  end
  tran 100p 164n 0 100p
  meas tran iip0 avg i(vsip) from=8e-09 to=2e-08
  meas tran iin0 avg i(vsin) from=8e-09 to=2e-08
  meas tran iqp0 avg i(vsqp) from=8e-09 to=2e-08
  meas tran iqn0 avg i(vsqn) from=8e-09 to=2e-08
  let zero_i = iip0 - iin0
  let zero_q = iqp0 - iqn0
  meas tran iip1 avg i(vsip) from=3.2e-08 to=4.4e-08
  meas tran iin1 avg i(vsin) from=3.2e-08 to=4.4e-08
  meas tran iqp1 avg i(vsqp) from=3.2e-08 to=4.4e-08
  meas tran iqn1 avg i(vsqn) from=3.2e-08 to=4.4e-08
  meas tran iip2 avg i(vsip) from=5.6e-08 to=6.8e-08
  meas tran iin2 avg i(vsin) from=5.6e-08 to=6.8e-08
  meas tran iqp2 avg i(vsqp) from=5.6e-08 to=6.8e-08
  meas tran iqn2 avg i(vsqn) from=5.6e-08 to=6.8e-08
  meas tran iip4 avg i(vsip) from=8e-08 to=9.2e-08
  meas tran iin4 avg i(vsin) from=8e-08 to=9.2e-08
  meas tran iqp4 avg i(vsqp) from=8e-08 to=9.2e-08
  meas tran iqn4 avg i(vsqn) from=8e-08 to=9.2e-08
  meas tran iip8 avg i(vsip) from=1.04e-07 to=1.16e-07
  meas tran iin8 avg i(vsin) from=1.04e-07 to=1.16e-07
  meas tran iqp8 avg i(vsqp) from=1.04e-07 to=1.16e-07
  meas tran iqn8 avg i(vsqn) from=1.04e-07 to=1.16e-07
  meas tran iip16 avg i(vsip) from=1.28e-07 to=1.4e-07
  meas tran iin16 avg i(vsin) from=1.28e-07 to=1.4e-07
  meas tran iqp16 avg i(vsqp) from=1.28e-07 to=1.4e-07
  meas tran iqn16 avg i(vsqn) from=1.28e-07 to=1.4e-07
  meas tran iip31 avg i(vsip) from=1.52e-07 to=1.64e-07
  meas tran iin31 avg i(vsin) from=1.52e-07 to=1.64e-07
  meas tran iqp31 avg i(vsqp) from=1.52e-07 to=1.64e-07
  meas tran iqn31 avg i(vsqn) from=1.52e-07 to=1.64e-07
  let ref_i = iip31 - iin31 - zero_i
  let ref_q = iqp31 - iqn31 - zero_q
  let gmax = -1e3
  let gmin = 1e3
  let pmax = -1e3
  let pmin = 1e3
  foreach c 1 2 4 8 16 31
    let ci = (iip$c - iin$c - zero_i) / $c * 31
    let cq = (iqp$c - iqn$c - zero_q) / $c * 31
    let gain = 10 * log10((ci * ci + cq * cq) / (ref_i * ref_i + ref_q * ref_q))
    let phase = 180 / pi * atan((cq * ref_i - ci * ref_q) / (ci * ref_i + cq * ref_q))
    let gmax = gmax * (gmax ge gain) + gain * (gmax lt gain)
    let gmin = gmin * (gmin le gain) + gain * (gmin gt gain)
    let pmax = pmax * (pmax ge phase) + phase * (pmax lt phase)
    let pmin = pmin * (pmin le phase) + phase * (pmin gt phase)
  end
  let gspread = gmax - gmin
  let pspread = pmax - pmin
  let slice_na = 1e9 * sqrt(ref_i * ref_i + ref_q * ref_q) / 31
  echo "gain_spread_db_$freq = $&gspread"
  echo "phase_spread_deg_$freq = $&pspread"
  echo "slice_current_na_$freq = $&slice_na"
end
.endc
.end
