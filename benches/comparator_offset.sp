comparator input offset by a slow ramp

* Decisions resolve a fraction of a millivolt on nodes near 1 V, so the default
* reltol of 1e-3 leaves a window of about 3 mV where they come out at random.
.option reltol=1e-5

VDD vdda 0 {vdd}

* CLOCK
VCLK clks 0 pulse(0 {vdd} 15.625n 0.2n 0.2n 15.425n 31.25n)
RCLK clks clkc 100

* INPUTS
* The differential input ramps from -5 mV to +5 mV over 100 decisions (0.1 mV a decision)
* around a common mode of 0.95 V, starting after one settling clock.
VINP srcp 0 pwl(0 0.9475 31.25n 0.9475 3.15625u 0.9525)
VINN srcn 0 pwl(0 0.9525 31.25n 0.9525 3.15625u 0.9475)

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
save v(out)
tran 2n 3.2u

* FIRST HIGH DECISION
* OUT starts from the power-up state of the SR latch, so the first decision is skipped. A sample
* that never goes high reads past +5 mV and fails its limit.
let period = 31.25e-9
let high = (time ge period * 1.5) and (v(out) gt supply / 2)
let first = vecmin(time * high + 1 * (1 - high))
let decision = floor(first / period - 0.5) + 0.5
let vos_mv = -5 + 10 * (decision * period - 31.25e-9) / 3.125e-6
echo "vos_mv = $&vos_mv"
.endc
.end
