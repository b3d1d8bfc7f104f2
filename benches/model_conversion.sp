* SETTINGS
* The tone is off in segment 0. Segments 1 to 14 hold it at the TONE LEVELS, each level at
* tone_phase and half a turn later, so that the difference of a pair is the tone's own response
* free of the quiet current and of any even-order term. The run ends after the given number
* of segments. Each average covers whole LO periods, at least 2 ns, after a guard of at least
* 1.5 ns, which settles the mixers (their slowest pole is near 0.5 GHz).
*
* The input coupling capacitors and the 50 kohm gate resistors hold any step of the tone for
* about 190 ns, as an offset between RFG and RFR. The tone therefore changes only where the old
* and the new waveform have the same value: at a zero crossing for a new level or half a turn,
* three eighths of a period after one for the quarter turn, and across a quarter-period gap
* from the last -10 dBm pair to -6 dBm.
.param lo_edge=80p
.param two_pi=6.283185307179586
.param lo_sharpness={2/(two_pi*lo_frequency*lo_edge)}
.param period={1/lo_frequency}
.param average_time={period*ceil(2n/period)}
.param segment_time={period/2*ceil((1.5n + 0.75*period + average_time)/(period/2))}
.param phase_turns={tone_phase/360}
.param first_end={(ceil(2*((2n + segment_time)/period + phase_turns))/2 - phase_turns)*period}
.param stop_time={first_end + (segments - 1)*segment_time + period/4}
.param step_limit={period/step_points}
.csparam first_end={first_end}
.csparam segment_time={segment_time}
.csparam stop_time={stop_time}
.csparam segments={segments}
.csparam average_time={average_time}
.csparam step_limit={step_limit}
.csparam period={period}
.csparam lo_edge={lo_edge}
.csparam lo_frequency={lo_frequency}
.csparam fw_sel={fw_sel}
.csparam tone_phase={tone_phase}
.csparam if_level={if_level}
.csparam if_difference={if_difference}
.csparam step_points={step_points}
.option reltol=1e-3

* TONE LEVELS
* Open-circuit amplitudes of -20, -10, -6, -3, 0 and +3 dBm into 50 ohm
.func amplitude(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}
.func start(segment) {first_end + (segment - 1)*segment_time}
.param level_20={amplitude(-20)}
.param level_10={amplitude(-10)}
.param level_6={amplitude(-6)}
.param level_3={amplitude(-3)}
.param level_0={amplitude(0)}
.param level_plus_3={amplitude(3)}

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias

* RF, 50 OHM
* The tone is level x (cos_turn sin(w t + phase) + sin_turn cos(w t + phase)), and every switch
* ramps over 1 ps.
VLEVEL level 0 pwl(0 0 {start(1)} 0 {start(1) + 1p} {level_20}
+ {start(3)} {level_20} {start(3) + 1p} {level_10}
+ {start(7) + period/4} {level_10} {start(7) + period/4 + 1p} 0
+ {start(7) + period/2} 0 {start(7) + period/2 + 1p} {level_6}
+ {start(9)} {level_6} {start(9) + 1p} {level_3}
+ {start(11)} {level_3} {start(11) + 1p} {level_0}
+ {start(13)} {level_0} {start(13) + 1p} {level_plus_3})
VCOS cos_turn 0 pwl(0 1 {start(2)} 1 {start(2) + 1p} -1 {start(3)} -1 {start(3) + 1p} 1
+ {start(4)} 1 {start(4) + 1p} -1 {start(5) + 0.375*period} -1 {start(5) + 0.375*period + 1p} 0
+ {start(7) + 0.375*period} 0 {start(7) + 0.375*period + 1p} 1
+ {start(8)} 1 {start(8) + 1p} -1 {start(9)} -1 {start(9) + 1p} 1
+ {start(10)} 1 {start(10) + 1p} -1 {start(11)} -1 {start(11) + 1p} 1
+ {start(12)} 1 {start(12) + 1p} -1 {start(13)} -1 {start(13) + 1p} 1
+ {start(14)} 1 {start(14) + 1p} -1)
VSIN sin_turn 0 pwl(0 0 {start(5) + 0.375*period} 0 {start(5) + 0.375*period + 1p} 1
+ {start(6) + period/4} 1 {start(6) + period/4 + 1p} -1
+ {start(7) + 0.375*period} -1 {start(7) + 0.375*period + 1p} 0)
BRF rfs 0 v=v(level)*(v(cos_turn)*sin({two_pi*lo_frequency}*time + {tone_phase*two_pi/360}) + v(sin_turn)*cos({two_pi*lo_frequency}*time + {tone_phase*two_pi/360}))
RRF rfs rf 50
XRF rf rfg rfr vg 0 wdac_rf

* WINDOW AT FULL CODE
VON on 0 {vdd}
VOFF off 0 0
VHALF half 0 {(1 - fw_sel)*vdd}
XWDAC rfg rfr vg on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on vbp fp fn vcas vdda 0 wdac
XWFP fp 0 cparasitic c=20f
XWFN fn 0 cparasitic c=20f

* LO, 50 OHM, 80 PS EDGES
.include lo_quadrature.inc

* MIXERS INTO THEIR ARRAYS AND THE DETECTOR
* The arrays integrate from if_level and move a few millivolts in the run, so the IF
* currents are read through zero-volt sources at a nearly fixed level.
XMIXI fp fn vcas loip loin off on half mip min vdda 0 mixer
XMIXQ fp fn vcas loqp loqn off on half mqp mqn vdda 0 mixer
VIP mip ifip 0
VIN min ifin 0
VQP mqp ifqp 0
VQN mqn ifqn 0

* CHARGE METERS
* Each IF current is integrated on 1 pF from time zero. An average taken from the measured
* waveform by the meas command moved by up to 20 percent with where its window fell against
* the LO edges, while the integrated charge does not.
BCHARGEI 0 charge_i i=(i(vip) - i(vin))*(time > 0)
BCHARGEQ 0 charge_q i=(i(vqp) - i(vqn))*(time > 0)
BCHARGEC 0 charge_common i=(i(vip) + i(vin) + i(vqp) + i(vqn))/4*(time > 0)
CCHARGEI charge_i 0 1p
CCHARGEQ charge_q 0 1p
CCHARGEC charge_common 0 1p
RCHARGEI charge_i 0 1e12
RCHARGEQ charge_q 0 1e12
RCHARGEC charge_common 0 1e12
XCDACI ifip ifin topip topin on off on off off off off off off off off vdda 0 cdac
XCDACQ ifqp ifqn topqp topqn on off on off off off off off off off off vdda 0 cdac
XSAT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet
XWIFIP ifip 0 cparasitic c=30f
XWIFIN ifin 0 cparasitic c=30f
XWIFQP ifqp 0 cparasitic c=30f
XWIFQN ifqn 0 cparasitic c=30f
* if_difference starts each path's P node that much above its N node, for the IF leak.
.ic v(ifip)={if_level + if_difference/2} v(ifin)={if_level - if_difference/2} v(ifqp)={if_level + if_difference/2} v(ifqn)={if_level - if_difference/2}

.control
echo "parameters begin"
print lo_frequency
print fw_sel
print tone_phase
print segments
print if_level
print if_difference
print step_points
print stop_time
echo "parameters end"

save v(charge_i) v(charge_q) v(charge_common)
tran $&step_limit $&stop_time 0 $&step_limit

* SEGMENT AVERAGES
* Segment 0 has no tone and gives the quiet differences and the common-mode IF current.
let segment = 0
while segment < segments
  let stop = first_end + segment*segment_time
  let start = stop - average_time
  meas tran charge_i_start find v(charge_i) at=$&start
  meas tran charge_i_stop find v(charge_i) at=$&stop
  meas tran charge_q_start find v(charge_q) at=$&start
  meas tran charge_q_stop find v(charge_q) at=$&stop
  let segment_i = 1p*(charge_i_stop - charge_i_start)/average_time
  let segment_q = 1p*(charge_q_stop - charge_q_start)/average_time
  echo "result current_i_$&segment = $&segment_i"
  echo "result current_q_$&segment = $&segment_q"
  let segment = segment + 1
end
let quiet_start = first_end - average_time
meas tran common_start find v(charge_common) at=$&quiet_start
meas tran common_stop find v(charge_common) at=$&first_end
let if_current = -1p*(common_stop - common_start)/average_time
echo "result if_current = $&if_current"
rusage all
.endc
