Controller smoke test in d_cosim, one reading at 32 MHz

.param vddd=1.2

* The path is relative, so the deck runs from the project root.
.param controller_vvp="build/rtl/sensor_ctrl.vvp"
.include controller.inc

* STIMULUS
vclk clk 0 pulse(0 {vddd} 10n 100p 100p 15.525n 31.25n)
vrst_n rst_n 0 pwl(0 0 100n 0 100.1n {vddd})
vstart start 0 pwl(0 0 200n 0 200.1n {vddd} 300n {vddd} 300.1n 0)
vfw_sel fw_sel 0 0
vsat sat 0 0

* SAR STAND-IN
* Each comparator answers high while CLKC is high and the trial code is
* above its target, so the SAR settles on the target. It is low while CLKC
* is low, so a decision sampled outside the evaluate half reads as a kept bit.
.param target_i=90 target_q=165
.func step(x) {1/(1+exp(-40*x))}
.func trial(b7,b6,b5,b4,b3,b2,b1,b0) {(128*b7+64*b6+32*b5+16*b4+8*b3+4*b2+2*b1+b0)/vddd}
bcmpi cmpi 0 v={vddd*step(v(clkc)/vddd-0.5)
+ *step(trial(v(di7),v(di6),v(di5),v(di4),v(di3),v(di2),v(di1),v(di0))-target_i-0.5)}
bcmpq cmpq 0 v={vddd*step(v(clkc)/vddd-0.5)
+ *step(trial(v(dq7),v(dq6),v(dq5),v(dq4),v(dq3),v(dq2),v(dq1),v(dq0))-target_q-0.5)}

* CODES AS VOLTAGES
bcode_i code_i 0 v={trial(v(code_i7),v(code_i6),v(code_i5),v(code_i4),v(code_i3),v(code_i2),v(code_i1),v(code_i0))}
bcode_q code_q 0 v={trial(v(code_q7),v(code_q6),v(code_q5),v(code_q4),v(code_q3),v(code_q2),v(code_q1),v(code_q0))}

* LEVELS FOR THE CHECKS
vhalf half 0 {vddd/2}
vexpect_i expect_i 0 {target_i}
vexpect_q expect_q 0 {target_q}

.save v(code_i) v(code_q) v(valid) v(int) v(en_n) v(half) v(expect_i) v(expect_q)
.tran 0.5n 3.2u

* A failed measure keeps its old value, so each one starts from a value that fails.
* The results take names of their own, because a let on a node's name replaces its wave.
.control
run
let valid_time = -1
let integrate_time = -1
let reading_i = -1
let reading_q = -1
let mid = v(half)[0]
let wanted_i = v(expect_i)[0]
let wanted_q = v(expect_q)[0]
meas tran valid_time when v(valid)=$&mid rise=1
meas tran integrate_time trig v(int) val=$&mid rise=1 targ v(en_n) val=$&mid rise=1
meas tran reading_i find v(code_i) when v(valid)=$&mid fall=1
meas tran reading_q find v(code_q) when v(valid)=$&mid fall=1
echo "codes $&reading_i $&reading_q against $&wanted_i $&wanted_q, integration $&integrate_time s"
if valid_time > 0 & abs(reading_i - wanted_i) < 0.5 & abs(reading_q - wanted_q) < 0.5 & abs(integrate_time - 2u) < 1n
  echo PASS
  quit 0
end
echo FAIL
quit 1
.endc

.end
