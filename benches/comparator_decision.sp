comparator decision time at half an LSB

* Decisions resolve a fraction of a millivolt on nodes near 1 V, so the default
* reltol of 1e-3 leaves a window of about 3 mV where they come out at random.
.option reltol=1e-5

VDD vdda 0 {vdd}

* CLOCK
* CLKC is high in the second half of each 31.25 ns decision clock, as from the controller bridge.
VCLK clks 0 pulse(0 {vdd} 15.625n 0.2n 0.2n 15.425n 31.25n)
RCLK clks clkc 100

* INPUTS
* Nine decisions with alternating sign, so every decision flips OUT. The common mode is 0.95 V for
* decisions 0 to 2, 0.51 V for 3 to 5 and 1.30 V for 6 to 8. Each step lands in the low half.
VINP srcp 0 pwl(0 0.9503
+ 31.25n 0.9503 32.25n 0.9497 62.5n 0.9497 63.5n 0.9503
+ 93.75n 0.9503 94.75n 0.5097 125n 0.5097 126n 0.5103 156.25n 0.5103 157.25n 0.5097
+ 187.5n 0.5097 188.5n 1.3003 218.75n 1.3003 219.75n 1.2997 250n 1.2997 251n 1.3003)
VINN srcn 0 pwl(0 0.9497
+ 31.25n 0.9497 32.25n 0.9503 62.5n 0.9503 63.5n 0.9497
+ 93.75n 0.9497 94.75n 0.5103 125n 0.5103 126n 0.5097 156.25n 0.5097 157.25n 0.5103
+ 187.5n 0.5103 188.5n 1.2997 218.75n 1.2997 219.75n 1.3003 250n 1.3003 251n 1.2997)

* top plates of the capacitor arrays
RSP srcp inp 100
RSN srcn inn 100
CTP inp 0 25.6p
CTN inn 0 25.6p

* DEVICE UNDER TEST
XDUT inp inn clkc out vdda 0 comparator

* controller input
XLN outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP outb out vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

.csparam supply = {vdd}

.control
save v(clkc) v(out)
tran 20p 292n 0 20p

* DECISIONS
let period = 31.25e-9
let half = supply / 2
compose expected values 1 0 1 0 1 0 1 0 1
let settle = vector(9)
let wrong = 0
let k = 0
while k < 9
  let start = period * (k + 0.5) - 1e-9
  let sample = period * (k + 1) - 0.1e-9
  let hold = sample + 10e-9
  let high = (time ge start) and (v(clkc) ge half)
  let edge = vecmin(time * high + 1 * (1 - high))
  let target = supply * expected[k]
  let unsettled = (time ge edge) and (time le sample) and (abs(v(out) - target) gt 0.1 * supply)
  let last = vecmax(time * unsettled)
  let settle[k] = (last gt edge) * (last - edge)
  let near = (time ge sample - 0.2e-9) and (time le sample)
  let wrong = wrong + (vecmax(abs(v(out) - target) * near) gt half)
  let near = (time ge hold - 0.2e-9) and (time le hold)
  let wrong = wrong + (vecmax(abs(v(out) - target) * near) gt half)
  let k = k + 1
end

* FIGURES
* Decision 0 starts from the power-up state of the SR latch, so its time is not counted.
let t_mid = 1e9 * vecmax(settle[1,2])
let t_low = 1e9 * vecmax(settle[3,5])
let t_high = 1e9 * vecmax(settle[6,8])
echo "t_decide_ns = $&t_mid"
echo "t_decide_cm_low_ns = $&t_low"
echo "t_decide_cm_high_ns = $&t_high"
echo "wrong_decisions = $&wrong"
.endc
.end
