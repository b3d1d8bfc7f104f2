comparator kickback onto the top plates

* Decisions resolve a fraction of a millivolt on nodes near 1 V, so the default
* reltol of 1e-3 leaves a window of about 3 mV where they come out at random.
.option reltol=1e-5

.param tclk=31.25n
.param tedge=100p
.param treset=2n
.param tstart={treset + 125n}
.param tint=2u
.param tstop={tstart + tint}
.param tsample={tstop + 2n}
.param tfirst={tsample + tclk}
.param tdecide={tfirst + 1.5 * tclk}
.param tend={tdecide + 5 * tclk}

* SUPPLY
VDD vdda 0 {vdd}

* CONTROL INPUTS
* Reset, a window, the sampling instant and the first conversion step as in the core. The
* code then stays at mid-code, so the top plates move only by what the decisions kick back.
VRS rs_src 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vdd})
VEN en_src 0 pwl(0 0 {tsample} 0 {tsample + tedge} {vdd})
VBIF bif_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst + tedge} 0)
VHIGH high_src 0 {vdd}
VLOW low_src 0 0
RRS rs_src rs_n 100
REN en_src en_n 100
RBIF bif_src bif 100
RHIGH high_src high 100
RLOW low_src low 100

* CLOCK
* CLKC is high in the second half of each decision clock. The first rising edge comes one and
* a half clocks after BIF falls, and five decisions follow.
VCLK clk_src 0 pulse(0 {vdd} {tdecide} 0.2n 0.2n 15.425n {tclk})
RCLK clk_src clkc 100

* INTEGRATION CURRENT
* The core's own first stage and one mixer set the common mode at the corner, with the LO
* static and no RF. INT falls 2 ns before EN_N rises.
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias
RRF rf 0 50
XRF rf rfg rfr vg 0 wdac_rf
XWDAC rfg rfr vg code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code vbp fp fn vcas vdda 0 wdac
XMIX fp fn vcas lop lon chop int inth ifp ifn vdda 0 mixer
VCODE code 0 0
VLOP lop 0 {vdd}
VLON lon 0 0
VCHOP chop 0 0
VINTH inth 0 {vdd}
VINT int 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vdd} {tstop} {vdd} {tstop + tedge} 0)

* ARRAY AND COMPARATOR
XDUT ifp ifn topp topn bif en_n rs_n high low low low low low low low vdda 0 cdac
XCMP topp topn clkc out vdda 0 comparator
XLN outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP outb out vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

.csparam supply = {vdd}
.csparam t_decide = {tdecide}
.csparam t_end = {tend}

.control
save v(topp) v(topn) v(out)
tran 50p $&t_end 0 0.5n

* Resample on the 50 ps grid so that a time maps to an index.
linearize
let grid = 50e-12
let period = 31.25e-9
let lsb = supply / 1024
let vd = v(topp) - v(topn)

* AT EACH SAMPLING INSTANT
* The top-plate difference 0.2 ns before each CLKC rising edge against its value before the
* first decision. The row allows 0.25 LSB, the same as the DAC settling rows, so that the
* two together move a decision by under half an LSB.
let k = floor((t_decide - 0.2e-9) / grid)
let quiet = vd[k]
let worst = 0
let j = 1
while j < 5
let k = floor((t_decide + j * period - 0.2e-9) / grid)
let shift = abs(vd[k] - quiet)
let worst = (shift gt worst) * shift + (shift le worst) * worst
let j = j + 1
end

* PEAK DURING THE DECISIONS
let decisions = (time ge t_decide) and (time le t_decide + 4 * period)
let peak = vecmax(abs(vd - quiet) * decisions)

let kickback = worst / lsb
let kickback_peak = peak / lsb
let input = quiet / lsb
let common = (v(topp)[k] + v(topn)[k]) / 2
echo "kickback_lsb = $&kickback"
echo "kickback_peak_lsb = $&kickback_peak"
echo "kickback_input_lsb = $&input"
echo "kickback_cm_v = $&common"
rusage all
.endc
.end
