* SETTINGS
.param lo_frequency=500e6
.param lo_edge=80p
.param two_pi=6.283185307179586
.param lo_sharpness={2/(two_pi*lo_frequency*lo_edge)}
.param tone_amplitude={2*sqrt(2*50*1e-3*pow(10, -10/10))}
.csparam tone_amplitude={tone_amplitude}
.csparam tone_phase={tone_phase}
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
BLOIP loip_s 0 v={vdd/2}*(1 + tanh({lo_sharpness}*sin({two_pi*lo_frequency}*(time - ({lo_edge/2})))))
BLOIN loin_s 0 v={vdd/2}*(1 - tanh({lo_sharpness}*sin({two_pi*lo_frequency}*(time - ({lo_edge/2})))))
BLOQP loqp_s 0 v={vdd/2}*(1 + tanh({lo_sharpness}*sin({two_pi*lo_frequency}*(time - ({lo_edge/2 + 0.25/lo_frequency})))))
BLOQN loqn_s 0 v={vdd/2}*(1 - tanh({lo_sharpness}*sin({two_pi*lo_frequency}*(time - ({lo_edge/2 + 0.25/lo_frequency})))))
RLOIP loip_s loip 50
RLOIN loin_s loin 50
RLOQP loqp_s loqp 50
RLOQN loqn_s loqn 50

* MIXERS, IF HELD AT A 0.33 V DROP
XMIXI fp fn vcas loip loin off on on ip in vdda 0 mixer
XMIXQ fp fn vcas loqp loqn off on on qp qn vdda 0 mixer
VIP vdda ip 0.33
VIN vdda in 0.33
VQP vdda qp 0.33
VQN vdda qn 0.33

.control
* No input first, so that the mixers' own DC is taken off
tran 5p 30n 0 5p
meas tran quiet_ip avg i(vip) from=10n to=30n
meas tran quiet_in avg i(vin) from=10n to=30n
meas tran quiet_qp avg i(vqp) from=10n to=30n
meas tran quiet_qn avg i(vqn) from=10n to=30n
alter @vrf[sin] = [ 0 $&tone_amplitude 500e6 0 0 $&tone_phase ]
tran 5p 30n 0 5p
meas tran tone_ip avg i(vip) from=10n to=30n
meas tran tone_in avg i(vin) from=10n to=30n
meas tran tone_qp avg i(vqp) from=10n to=30n
meas tran tone_qn avg i(vqn) from=10n to=30n

* RESULTS
let i_na = 1e9 * ((tone_ip - tone_in) - (tran1.quiet_ip - tran1.quiet_in))
let q_na = 1e9 * ((tone_qp - tone_qn) - (tran1.quiet_qp - tran1.quiet_qn))
let angle_deg = 180 / pi * atan(abs(q_na) / abs(i_na))
echo "i_na = $&i_na"
echo "q_na = $&q_na"
echo "angle_deg = $&angle_deg"
.endc
