* SETTINGS
.param lo_frequency=500e6
.param lo_edge=80p
.param two_pi=6.283185307179586
.param lo_sharpness={2/(two_pi*lo_frequency*lo_edge)}
.param tone_amplitude={2*sqrt(2*50*1e-3*pow(10, -10/10))}
.csparam tone_amplitude={tone_amplitude}
.csparam tone_phase={tone_phase}
.csparam lo_frequency={lo_frequency}
.csparam supply={vdd}
.option reltol=1e-3

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
IBIAS vbench ibias {iref}
XBIAS ibias vbp vg nbias isat vdda 0 bias

* RF, 50 OHM
VRF rfs 0 sin(0 0 {lo_frequency} 0 0 {tone_phase})
RRF rfs rf 50
XRF rf rfg rfr vg 0 wdac_rf

* WINDOW AT FULL CODE
VON on 0 {vdd}
VOFF off 0 0
XWDAC rfg rfr vg on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on vbp fp fn vcas vdda 0 wdac
XWFP fp 0 cparasitic c=20f
XWFN fn 0 cparasitic c=20f

* LO, 50 OHM, AS IN THE READING
.include lo_quadrature.inc

* MIXERS INTO THEIR ARRAYS AND THE DETECTOR
* The arrays integrate from a 0.33 V drop. Over 30 ns the IF moves by about 5 mV, so the
* IF current is read through zero-volt sources at a nearly fixed level.
XMIXI fp fn vcas loip loin off on on mip min vdda 0 mixer
XMIXQ fp fn vcas loqp loqn off on on mqp mqn vdda 0 mixer
VIP mip ifip 0
VIN min ifin 0
VQP mqp ifqp 0
VQN mqn ifqn 0
XCDACI ifip ifin topip topin on off on off off off off off off off off vdda 0 cdac
XCDACQ ifqp ifqn topqp topqn on off on off off off off off off off off vdda 0 cdac
XSAT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet
XWIFIP ifip 0 cparasitic c=30f
XWIFIN ifin 0 cparasitic c=30f
XWIFQP ifqp 0 cparasitic c=30f
XWIFQN ifqn 0 cparasitic c=30f
.ic v(ifip)={vdd - 0.33} v(ifin)={vdd - 0.33} v(ifqp)={vdd - 0.33} v(ifqn)={vdd - 0.33}

.control
* No input first, so that the mixers' own DC is taken off
tran 5p 30n 0 5p
meas tran quiet_ip avg i(vip) from=10n to=30n
meas tran quiet_in avg i(vin) from=10n to=30n
meas tran quiet_qp avg i(vqp) from=10n to=30n
meas tran quiet_qn avg i(vqn) from=10n to=30n
alter @vrf[sin] = [ 0 $&tone_amplitude $&lo_frequency 0 0 $&tone_phase ]
tran 5p 30n 0 5p
meas tran tone_ip avg i(vip) from=10n to=30n
meas tran tone_in avg i(vin) from=10n to=30n
meas tran tone_qp avg i(vqp) from=10n to=30n
meas tran tone_qn avg i(vqn) from=10n to=30n

* RESULTS
let i_na = 1e9 * ((tone_ip - tone_in) - (tran1.quiet_ip - tran1.quiet_in))
let q_na = 1e9 * ((tone_qp - tone_qn) - (tran1.quiet_qp - tran1.quiet_qn))
let angle_deg = 180 / pi * atan(abs(q_na) / abs(i_na))
let if_move_mv = 1000 * (supply - 0.33 - v(ifip)[length(time) - 1])
echo "i_na = $&i_na"
echo "q_na = $&q_na"
echo "angle_deg = $&angle_deg"
echo "if_move_mv = $&if_move_mv"
.endc
