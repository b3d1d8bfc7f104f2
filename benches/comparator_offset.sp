comparator input offset of both comparators by a slow ramp

* Decisions resolve a fraction of a millivolt on nodes near 1 V, so the default
* reltol of 1e-3 leaves a window of about 3 mV where they come out at random. Gear keeps
* the regenerating latch free of the trapezoidal rule's ringing.
.option reltol=1e-5 method=gear

VDD vdda 0 {vdd}

* CLOCK
VCLK clks 0 pulse(0 {vdd} 15.625n 0.2n 0.2n 15.425n 31.25n)
RCLKI clks clki 100
RCLKQ clks clkq 100

* RAMP ON THE TOP PLATES
* The differential input ramps from -5 mV to +5 mV over 100 decisions (0.1 mV a decision),
* starting after one settling clock. The common mode ramp_common is the top plates' during
* conversion at this corner and sample, set from a window run of the core's first stage,
* mixer and array.
VCM cm 0 {ramp_common}
VINP srcp cm pwl(0 -2.5m 31.25n -2.5m 3.15625u 2.5m)
VINN srcn cm pwl(0 2.5m 31.25n 2.5m 3.15625u -2.5m)

* TOP PLATES OF EACH PATH
* The paths never share top plates in the core, and kickback through shared plates would
* make each comparator disturb the other's decision.
RSPI srcp inpi 100
RSNI srcn inni 100
CTPI inpi 0 25.6p
CTNI inni 0 25.6p
RSPQ srcp inpq 100
RSNQ srcn innq 100
CTPQ inpq 0 25.6p
CTNQ innq 0 25.6p

* DEVICES UNDER TEST
XCMPI inpi inni clki outi vdda 0 comparator
XCMPQ inpq innq clkq outq vdda 0 comparator

* CONTROLLER INPUTS
XLIN outib outi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLIP outib outi vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XLQN outqb outq 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLQP outqb outq vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

.csparam supply = {vdd}

.control
save v(outi) v(outq)
tran 2n 3.2u

* FIRST HIGH DECISION
* OUT starts from the power-up state of the SR latch, so the first decision is skipped. A
* comparator that never goes high reads past +5 mV and fails its limit.
let period = 31.25e-9
let high = (time ge period * 1.5) and (v(outi) gt supply / 2)
let first = vecmin(time * high + 1 * (1 - high))
let decision = floor(first / period - 0.5) + 0.5
let vos_i = -5 + 10 * (decision * period - 31.25e-9) / 3.125e-6
let high = (time ge period * 1.5) and (v(outq) gt supply / 2)
let first = vecmin(time * high + 1 * (1 - high))
let decision = floor(first / period - 0.5) + 0.5
let vos_q = -5 + 10 * (decision * period - 31.25e-9) / 3.125e-6
echo "result vos_i = $&vos_i"
echo "result vos_q = $&vos_q"
rusage all
.endc
.end
