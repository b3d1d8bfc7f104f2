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

* CHARGE METERS
* Each IF current is integrated on 1 pF from time zero, and a code's current is the change of
* charge over its window. An average taken from the measured waveform by the meas command
* moved by up to 20 percent with where its window fell against the LO edges.
BCHARGEIP 0 charge_ip i=i(vsip)*(time > 0)
BCHARGEIN 0 charge_in i=i(vsin)*(time > 0)
BCHARGEQP 0 charge_qp i=i(vsqp)*(time > 0)
BCHARGEQN 0 charge_qn i=i(vsqn)*(time > 0)
CCHARGEIP charge_ip 0 1p
CCHARGEIN charge_in 0 1p
CCHARGEQP charge_qp 0 1p
CCHARGEQN charge_qn 0 1p
RCHARGEIP charge_ip 0 1e12
RCHARGEIN charge_in 0 1e12
RCHARGEQP charge_qp 0 1e12
RCHARGEQN charge_qn 0 1e12
XCDACI ifip ifin topip topin bif en_n rs_n d0 d0 d0 d0 d0 d0 d0 d0 vdda 0 cdac
XCDACQ ifqp ifqn topqp topqn bif en_n rs_n d0 d0 d0 d0 d0 d0 d0 d0 vdda 0 cdac
.ic v(ifip)={vdd-0.15} v(ifin)={vdd-0.15} v(ifqp)={vdd-0.15} v(ifqn)={vdd-0.15}

.control
set num_threads=1
save v(charge_ip) v(charge_in) v(charge_qp) v(charge_qn)
foreach freq 500mhz 1ghz
  if $freq eq 1ghz
    alterparam flo=1e9
    reset
  end
  tran 100p 170n 0 100p
  meas tran iip0_start find v(charge_ip) at=8e-09
  meas tran iip0_stop find v(charge_ip) at=2e-08
  let iip0 = 1e-12*(iip0_stop - iip0_start)/(2e-08 - 8e-09)
  meas tran iin0_start find v(charge_in) at=8e-09
  meas tran iin0_stop find v(charge_in) at=2e-08
  let iin0 = 1e-12*(iin0_stop - iin0_start)/(2e-08 - 8e-09)
  meas tran iqp0_start find v(charge_qp) at=8e-09
  meas tran iqp0_stop find v(charge_qp) at=2e-08
  let iqp0 = 1e-12*(iqp0_stop - iqp0_start)/(2e-08 - 8e-09)
  meas tran iqn0_start find v(charge_qn) at=8e-09
  meas tran iqn0_stop find v(charge_qn) at=2e-08
  let iqn0 = 1e-12*(iqn0_stop - iqn0_start)/(2e-08 - 8e-09)
  let zero_i = iip0 - iin0
  let zero_q = iqp0 - iqn0
  meas tran iip1_start find v(charge_ip) at=3.2e-08
  meas tran iip1_stop find v(charge_ip) at=4.4e-08
  let iip1 = 1e-12*(iip1_stop - iip1_start)/(4.4e-08 - 3.2e-08)
  meas tran iin1_start find v(charge_in) at=3.2e-08
  meas tran iin1_stop find v(charge_in) at=4.4e-08
  let iin1 = 1e-12*(iin1_stop - iin1_start)/(4.4e-08 - 3.2e-08)
  meas tran iqp1_start find v(charge_qp) at=3.2e-08
  meas tran iqp1_stop find v(charge_qp) at=4.4e-08
  let iqp1 = 1e-12*(iqp1_stop - iqp1_start)/(4.4e-08 - 3.2e-08)
  meas tran iqn1_start find v(charge_qn) at=3.2e-08
  meas tran iqn1_stop find v(charge_qn) at=4.4e-08
  let iqn1 = 1e-12*(iqn1_stop - iqn1_start)/(4.4e-08 - 3.2e-08)
  meas tran iip2_start find v(charge_ip) at=5.6e-08
  meas tran iip2_stop find v(charge_ip) at=6.8e-08
  let iip2 = 1e-12*(iip2_stop - iip2_start)/(6.8e-08 - 5.6e-08)
  meas tran iin2_start find v(charge_in) at=5.6e-08
  meas tran iin2_stop find v(charge_in) at=6.8e-08
  let iin2 = 1e-12*(iin2_stop - iin2_start)/(6.8e-08 - 5.6e-08)
  meas tran iqp2_start find v(charge_qp) at=5.6e-08
  meas tran iqp2_stop find v(charge_qp) at=6.8e-08
  let iqp2 = 1e-12*(iqp2_stop - iqp2_start)/(6.8e-08 - 5.6e-08)
  meas tran iqn2_start find v(charge_qn) at=5.6e-08
  meas tran iqn2_stop find v(charge_qn) at=6.8e-08
  let iqn2 = 1e-12*(iqn2_stop - iqn2_start)/(6.8e-08 - 5.6e-08)
  meas tran iip4_start find v(charge_ip) at=8e-08
  meas tran iip4_stop find v(charge_ip) at=9.2e-08
  let iip4 = 1e-12*(iip4_stop - iip4_start)/(9.2e-08 - 8e-08)
  meas tran iin4_start find v(charge_in) at=8e-08
  meas tran iin4_stop find v(charge_in) at=9.2e-08
  let iin4 = 1e-12*(iin4_stop - iin4_start)/(9.2e-08 - 8e-08)
  meas tran iqp4_start find v(charge_qp) at=8e-08
  meas tran iqp4_stop find v(charge_qp) at=9.2e-08
  let iqp4 = 1e-12*(iqp4_stop - iqp4_start)/(9.2e-08 - 8e-08)
  meas tran iqn4_start find v(charge_qn) at=8e-08
  meas tran iqn4_stop find v(charge_qn) at=9.2e-08
  let iqn4 = 1e-12*(iqn4_stop - iqn4_start)/(9.2e-08 - 8e-08)
  meas tran iip8_start find v(charge_ip) at=1.04e-07
  meas tran iip8_stop find v(charge_ip) at=1.16e-07
  let iip8 = 1e-12*(iip8_stop - iip8_start)/(1.16e-07 - 1.04e-07)
  meas tran iin8_start find v(charge_in) at=1.04e-07
  meas tran iin8_stop find v(charge_in) at=1.16e-07
  let iin8 = 1e-12*(iin8_stop - iin8_start)/(1.16e-07 - 1.04e-07)
  meas tran iqp8_start find v(charge_qp) at=1.04e-07
  meas tran iqp8_stop find v(charge_qp) at=1.16e-07
  let iqp8 = 1e-12*(iqp8_stop - iqp8_start)/(1.16e-07 - 1.04e-07)
  meas tran iqn8_start find v(charge_qn) at=1.04e-07
  meas tran iqn8_stop find v(charge_qn) at=1.16e-07
  let iqn8 = 1e-12*(iqn8_stop - iqn8_start)/(1.16e-07 - 1.04e-07)
  meas tran iip16_start find v(charge_ip) at=1.28e-07
  meas tran iip16_stop find v(charge_ip) at=1.4e-07
  let iip16 = 1e-12*(iip16_stop - iip16_start)/(1.4e-07 - 1.28e-07)
  meas tran iin16_start find v(charge_in) at=1.28e-07
  meas tran iin16_stop find v(charge_in) at=1.4e-07
  let iin16 = 1e-12*(iin16_stop - iin16_start)/(1.4e-07 - 1.28e-07)
  meas tran iqp16_start find v(charge_qp) at=1.28e-07
  meas tran iqp16_stop find v(charge_qp) at=1.4e-07
  let iqp16 = 1e-12*(iqp16_stop - iqp16_start)/(1.4e-07 - 1.28e-07)
  meas tran iqn16_start find v(charge_qn) at=1.28e-07
  meas tran iqn16_stop find v(charge_qn) at=1.4e-07
  let iqn16 = 1e-12*(iqn16_stop - iqn16_start)/(1.4e-07 - 1.28e-07)
  meas tran iip31_start find v(charge_ip) at=1.52e-07
  meas tran iip31_stop find v(charge_ip) at=1.64e-07
  let iip31 = 1e-12*(iip31_stop - iip31_start)/(1.64e-07 - 1.52e-07)
  meas tran iin31_start find v(charge_in) at=1.52e-07
  meas tran iin31_stop find v(charge_in) at=1.64e-07
  let iin31 = 1e-12*(iin31_stop - iin31_start)/(1.64e-07 - 1.52e-07)
  meas tran iqp31_start find v(charge_qp) at=1.52e-07
  meas tran iqp31_stop find v(charge_qp) at=1.64e-07
  let iqp31 = 1e-12*(iqp31_stop - iqp31_start)/(1.64e-07 - 1.52e-07)
  meas tran iqn31_start find v(charge_qn) at=1.52e-07
  meas tran iqn31_stop find v(charge_qn) at=1.64e-07
  let iqn31 = 1e-12*(iqn31_stop - iqn31_start)/(1.64e-07 - 1.52e-07)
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
