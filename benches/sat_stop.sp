saturation detector ending an integration through the controller

* SETTINGS
.param clock_period=31.25n
.param clock_delay=10n
.param clock_edge=100p
.param start_time=12n
.param two_pi=6.283185307179586
.param clock_sharpness={2*clock_period/(two_pi*clock_edge)}
.param stop_time=1.7u
.param overdrive_current=20u
.csparam stop_time={stop_time}
.csparam clock_period={clock_period}
.csparam half_vddd={vddd/2}
.csparam half_vdda={vdd/2}
.csparam supply={vdd}
.option reltol=3e-3 chgtol=1e-13

* SUPPLIES
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u

* NO RF, LO STATIC, 50 OHM
* A static LO keeps the run short, and each IF node still carries the mirrored current of
* one folding node.
RRF rf 0 50
VLOHIGH lohigh_s 0 {vdd}
RLOIP lohigh_s loip 50
RLOQP lohigh_s loqp 50
RLOIN 0 loin 50
RLOQN 0 loqn 50

* OVERDRIVE
* A bench mirror draws extra current from one IF node while INT is high, as an input far
* beyond full scale would through the mixer, so that the node crosses the detector
* threshold about 0.6 us into the window. Its output device leaves saturation near ground
* like the mixer's own.
BOVERREF vdda overdrive_gate i={overdrive_current/2}*(1 + tanh(20*(v(int)/vddd - 0.5)))
XMOVERREF overdrive_gate overdrive_gate 0 0 sg13_lv_nmos w=2u l=1u ng=1
XMOVER xcore.ifip overdrive_gate 0 0 sg13_lv_nmos w=2u l=1u ng=1  ; same as its reference, so it copies overdrive_current

* CLOCK AND CONTROLS, 50 OHM, 100 PS EDGES
BCLK clk_s 0 v={vddd/2}*(1 + tanh({clock_sharpness}*sin({two_pi/clock_period}*(time - ({clock_delay + clock_edge/2})))))
RCLK clk_s clk 50
VRST rst_s 0 pwl(0 0 4n 0 4.1n {vddd})
RRST rst_s rst_n 50
VSTART start_s 0 pwl(0 0 {start_time} 0 {start_time + 100p} {vddd} {start_time + 4*clock_period} {vddd} {start_time + 4*clock_period + 100p} 0)
RSTART start_s start 50
RFW 0 fw_sel 50

* SENSOR AND CONTROLLER
.include $ROOT/cells/sensor_core.sp
XCORE vdda 0 rf loip loin loqp loqn ibias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ int inth chop rs_n en_n bif di7 di6 di5 di4 di3 di2 di1 di0
+ dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 clkc cmpi cmpq sat sensor_core
.param controller_vvp="$ROOT/build/rtl/sensor_ctrl.vvp"
.include $ROOT/benches/controller.inc

.control
save v(int) v(en_n) v(t0) v(sat) v(valid) v(ovf) v(xcore.ifip) v(code_i7) v(code_i6) v(code_i5) v(code_i4) v(code_i3) v(code_i2) v(code_i1) v(code_i0)
tran 100p $&stop_time 0 100p

* TIMES
meas tran int_on when v(int)=$&half_vddd rise=1
meas tran sat_on when v(sat)=$&half_vdda rise=1
meas tran int_off when v(int)=$&half_vddd fall=1
meas tran window_off when v(t0)=$&half_vddd fall=last
meas tran valid_time when v(valid)=$&half_vddd rise=1
let sample = valid_time + 5n
let sat_stop_clocks = (int_off - sat_on) / clock_period
let window_stop_clocks = (window_off - sat_on) / clock_period
let integrate_clocks = (int_off - int_on) / clock_period

* LEVELS
meas tran sat_node find v(xcore.ifip) when v(sat)=$&half_vdda rise=1
meas tran sample_node find v(xcore.ifip) when v(en_n)=$&half_vddd rise=1
let sat_drop = supply - sat_node
let sample_drop = supply - sample_node
meas tran ovf_level find v(ovf) at=$&sample
let sat_ovf = ovf_level gt half_vddd
meas tran code_i7 find v(code_i7) at=$&sample
meas tran code_i6 find v(code_i6) at=$&sample
meas tran code_i5 find v(code_i5) at=$&sample
meas tran code_i4 find v(code_i4) at=$&sample
meas tran code_i3 find v(code_i3) at=$&sample
meas tran code_i2 find v(code_i2) at=$&sample
meas tran code_i1 find v(code_i1) at=$&sample
meas tran code_i0 find v(code_i0) at=$&sample
let code_i = 0
foreach bit 7 6 5 4 3 2 1 0
  let code_i = code_i + (code_i$bit gt half_vddd) * 2^$bit
end

echo "sat_stop_clocks = $&sat_stop_clocks"
echo "sat_window_stop_clocks = $&window_stop_clocks"
echo "sat_integrate_clocks = $&integrate_clocks"
echo "sat_drop_v = $&sat_drop"
echo "sat_sample_drop_v = $&sample_drop"
echo "sat_ovf = $&sat_ovf"
echo "sat_code_i = $&code_i"
rusage all
.endc
.end
