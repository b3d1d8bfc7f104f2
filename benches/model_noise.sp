* SETTINGS
.csparam fw_sel={fw_sel}
.csparam if_level={if_level}

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias

* RF, 50 OHM, UNIT SOURCE
VRF rfs 0 dc 0 ac 1
RRF rfs rf 50
XRF rf rfg rfr vg 0 wdac_rf

* WINDOW CODE
* VCODE sets the thermometer code; line n is high while the code exceeds n.
VCODE code 0 0
BT0 t0 0 v={vdd}*(v(code) > 0.5)
BT1 t1 0 v={vdd}*(v(code) > 1.5)
BT2 t2 0 v={vdd}*(v(code) > 2.5)
BT3 t3 0 v={vdd}*(v(code) > 3.5)
BT4 t4 0 v={vdd}*(v(code) > 4.5)
BT5 t5 0 v={vdd}*(v(code) > 5.5)
BT6 t6 0 v={vdd}*(v(code) > 6.5)
BT7 t7 0 v={vdd}*(v(code) > 7.5)
BT8 t8 0 v={vdd}*(v(code) > 8.5)
BT9 t9 0 v={vdd}*(v(code) > 9.5)
BT10 t10 0 v={vdd}*(v(code) > 10.5)
BT11 t11 0 v={vdd}*(v(code) > 11.5)
BT12 t12 0 v={vdd}*(v(code) > 12.5)
BT13 t13 0 v={vdd}*(v(code) > 13.5)
BT14 t14 0 v={vdd}*(v(code) > 14.5)
BT15 t15 0 v={vdd}*(v(code) > 15.5)
BT16 t16 0 v={vdd}*(v(code) > 16.5)
BT17 t17 0 v={vdd}*(v(code) > 17.5)
BT18 t18 0 v={vdd}*(v(code) > 18.5)
BT19 t19 0 v={vdd}*(v(code) > 19.5)
BT20 t20 0 v={vdd}*(v(code) > 20.5)
BT21 t21 0 v={vdd}*(v(code) > 21.5)
BT22 t22 0 v={vdd}*(v(code) > 22.5)
BT23 t23 0 v={vdd}*(v(code) > 23.5)
BT24 t24 0 v={vdd}*(v(code) > 24.5)
BT25 t25 0 v={vdd}*(v(code) > 25.5)
BT26 t26 0 v={vdd}*(v(code) > 26.5)
BT27 t27 0 v={vdd}*(v(code) > 27.5)
BT28 t28 0 v={vdd}*(v(code) > 28.5)
BT29 t29 0 v={vdd}*(v(code) > 29.5)
BT30 t30 0 v={vdd}*(v(code) > 30.5)
XWDAC rfg rfr vg t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 vbp fp fn vcas vdda 0 wdac
XWFP fp 0 cparasitic c=20f
XWFN fn 0 cparasitic c=20f

* MIXERS, LO HELD, IF HELD AT ITS WINDOW LEVEL
* The arrays are AC ground at these frequencies, so sources at if_level stand for them, and
* the noise read is that of the first stage, the mirrors and the quads.
VON on 0 {vdd}
VOFF off 0 0
VHALF half 0 {(1 - fw_sel)*vdd}
XMIXI fp fn vcas on off off on half mip min vdda 0 mixer
XMIXQ fp fn vcas on off off on half mqp mqn vdda 0 mixer
VIFIP mip ifip 0
VIFIN min ifin 0
VIFQP mqp ifqp 0
VIFQN mqn ifqn 0
VLIP ifip 0 {if_level}
VLIN ifin 0 {if_level}
VLQP ifqp 0 {if_level}
VLQN ifqn 0 {if_level}

* IF CURRENTS AS NOISELESS VOLTAGES, 1 V PER A
HIP nip 0 VIFIP 1
HIN nin 0 VIFIN 1
HQP nqp 0 VIFQP 1
HQN nqn 0 VIFQN 1

.control
echo "parameters begin"
print fw_sel
print if_level
echo "parameters end"

* IF NOISE AT CODE 0 AND 31
* Result n of a path holds the PSD of its IF difference current (A^2/Hz) at 10^(8 + (n mod 21)/10)
* Hz, at code 0 for n under 21 and at code 31 above.
foreach code 0 31
  alter vcode dc = $code
  noise v(nip, nin) vrf dec 10 1e8 1e10
  let spectrum = noise1.onoise_spectrum * noise1.onoise_spectrum
  let point = 0
  while point < 21
    let value = spectrum[point]
    let index = point + 21*$code/31
    echo "result noise_i_$&index = $&value"
    let point = point + 1
  end
  destroy all
  noise v(nqp, nqn) vrf dec 10 1e8 1e10
  let spectrum = noise1.onoise_spectrum * noise1.onoise_spectrum
  let point = 0
  while point < 21
    let value = spectrum[point]
    let index = point + 21*$code/31
    echo "result noise_q_$&index = $&value"
    let point = point + 1
  end
  destroy all
end
rusage all
.endc
