* SETTINGS
.param clock_period=31.25n
.param clock_delay=10n
.param clock_edge=100p
.param lo_frequency=500e6
.param lo_edge=80p
.param start_time=12n
.param two_pi=6.283185307179586
.param lo_sharpness={2/(two_pi*lo_frequency*lo_edge)}
.param clock_sharpness={2*clock_period/(two_pi*clock_edge)}
.param tone_amplitude={tone*2*sqrt(2*50*1e-3*pow(10, tone_dbm/10))}
.param reading_clocks={79 + 64*fw_sel}
.param stop_time={2.62u + 64*clock_period*fw_sel}
.csparam stop_time={stop_time}
.csparam reading_clocks={reading_clocks}
.csparam clock_period={clock_period}
.csparam half_vddd={vddd/2}
.csparam tone={tone}
.csparam tone_frequency={tone_frequency}
.csparam tone_phase={tone_phase}
.csparam tone_dbm={tone_dbm}
.csparam ripple_vpp={ripple_vpp}
.csparam fw_sel={fw_sel}

* Every node but the arrays holds far less than 0.1 pC, so chgtol sets its truncation
* limit. At the default of 1e-14 about one step in five was rejected on the LO edges.
.option reltol=3e-3 chgtol=1e-13

* SUPPLIES
VDDA vdda vripple {vdd}
BRIPPLE vripple 0 v={ripple_vpp/2}*tanh({clock_sharpness}*sin({two_pi/clock_period}*(time - ({clock_delay + clock_edge/2}))))
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u

* RF, 50 OHM
VRF rfs 0 sin(0 {tone_amplitude} {tone_frequency} 0 0 {tone_phase})
RRF rfs rf 50

* LO, 50 OHM, 80 PS EDGES
.include lo_quadrature.inc

* CLOCK AND CONTROLS, 50 OHM, 100 PS EDGES
BCLK clk_s 0 v={vddd/2}*(1 + tanh({clock_sharpness}*sin({two_pi/clock_period}*(time - ({clock_delay + clock_edge/2})))))
RCLK clk_s clk 50
VRST rst_s 0 pwl(0 0 4n 0 4.1n {vddd})
RRST rst_s rst_n 50
VSTART start_s 0 pwl(0 0 {start_time} 0 {start_time + 100p} {vddd} {start_time + 4*clock_period} {vddd} {start_time + 4*clock_period + 100p} 0)
RSTART start_s start 50
VFW fw_s 0 {fw_sel*vddd}
RFW fw_s fw_sel 50

* SUPPLY POWER AS A VOLTAGE
BPOWER supply_power 0 v=-i(VDDA)*v(vdda)

* SENSOR AND CONTROLLER
XCORE vdda 0 rf loip loin loqp loqn ibias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ int inth chop rs_n en_n bif di7 di6 di5 di4 di3 di2 di1 di0
+ dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 clkc cmpi cmpq sat sensor_core
.include controller.inc

.control
* PARAMETERS AS TAKEN
* ngspice reads a number up to its first letter without a warning (-1O is -1 and
* 500MHz is 0.5), so the values it took are printed before the transient.
echo "parameters begin"
print tone
print tone_frequency
print tone_phase
print tone_dbm
print ripple_vpp
print fw_sel
print stop_time
echo "parameters end"

save v(valid) v(ovf) v(clkc) v(supply_power) v(xcore.topip) v(xcore.topin) v(xcore.topqp) v(xcore.topqn) v(code_i7) v(code_i6) v(code_i5) v(code_i4) v(code_i3) v(code_i2) v(code_i1) v(code_i0) v(code_q7) v(code_q6) v(code_q5) v(code_q4) v(code_q3) v(code_q2) v(code_q1) v(code_q0)
tran 100p $&stop_time 0 100p

* MEASUREMENTS
meas tran valid_time when v(valid)=$&half_vddd rise=1
meas tran first_decision when v(clkc)=$&half_vddd rise=1
let sample = valid_time + 5n
let before = first_decision - 1n
let cycle_start = valid_time - reading_clocks*clock_period
meas tran energy integ v(supply_power) from=$&cycle_start to=$&valid_time
meas tran ovf find v(ovf) at=$&sample
meas tran top_ip find v(xcore.topip) at=$&before
meas tran top_in find v(xcore.topin) at=$&before
meas tran top_qp find v(xcore.topqp) at=$&before
meas tran top_qn find v(xcore.topqn) at=$&before
meas tran code_i7 find v(code_i7) at=$&sample
meas tran code_i6 find v(code_i6) at=$&sample
meas tran code_i5 find v(code_i5) at=$&sample
meas tran code_i4 find v(code_i4) at=$&sample
meas tran code_i3 find v(code_i3) at=$&sample
meas tran code_i2 find v(code_i2) at=$&sample
meas tran code_i1 find v(code_i1) at=$&sample
meas tran code_i0 find v(code_i0) at=$&sample
meas tran code_q7 find v(code_q7) at=$&sample
meas tran code_q6 find v(code_q6) at=$&sample
meas tran code_q5 find v(code_q5) at=$&sample
meas tran code_q4 find v(code_q4) at=$&sample
meas tran code_q3 find v(code_q3) at=$&sample
meas tran code_q2 find v(code_q2) at=$&sample
meas tran code_q1 find v(code_q1) at=$&sample
meas tran code_q0 find v(code_q0) at=$&sample

* RESULTS
echo "result code_i7 = $&code_i7"
echo "result code_i6 = $&code_i6"
echo "result code_i5 = $&code_i5"
echo "result code_i4 = $&code_i4"
echo "result code_i3 = $&code_i3"
echo "result code_i2 = $&code_i2"
echo "result code_i1 = $&code_i1"
echo "result code_i0 = $&code_i0"
echo "result code_q7 = $&code_q7"
echo "result code_q6 = $&code_q6"
echo "result code_q5 = $&code_q5"
echo "result code_q4 = $&code_q4"
echo "result code_q3 = $&code_q3"
echo "result code_q2 = $&code_q2"
echo "result code_q1 = $&code_q1"
echo "result code_q0 = $&code_q0"
echo "result valid_time = $&valid_time"
echo "result ovf = $&ovf"
echo "result energy = $&energy"
echo "result top_ip = $&top_ip"
echo "result top_in = $&top_in"
echo "result top_qp = $&top_qp"
echo "result top_qn = $&top_qn"
rusage all
.endc
