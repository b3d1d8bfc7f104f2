comparator input offset by a slow ramp

* Decisions resolve a fraction of a millivolt on nodes near 1 V, so the default
* reltol of 1e-3 leaves a window of about 3 mV where they come out at random.
.option reltol=1e-5

VDD vdda 0 {vdd}

* CLOCK
VCLK clks 0 pulse(0 {vdd} 15.625n 0.2n 0.2n 15.425n 31.25n)
RCLK clks clkc 100

* INPUTS
* The differential input ramps from -5 mV to +5 mV over 100 decisions (0.1 mV a decision),
* starting after one settling clock. The common mode ramp_common is the top plates' during
* conversion at this corner and sample, and pecan_listen.comparator_offset sets it from a
* window run of the core's first stage, mixer and array.
VCM cm 0 {ramp_common}
VINP srcp cm pwl(0 -2.5m 31.25n -2.5m 3.15625u 2.5m)
VINN srcn cm pwl(0 2.5m 31.25n 2.5m 3.15625u -2.5m)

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
echo "result vos_mv = $&vos_mv"
rusage all
.endc
.end
