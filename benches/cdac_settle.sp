* cdac reset, first step and code settling

* Decisions resolve a fraction of a millivolt on nodes near 1 V, so the default
* reltol of 1e-3 leaves a window of about 3 mV where they come out at random.
.option reltol=1e-5

.param tedge=100p
.param treset=2n
.param tint=2u
.param tstart={treset + 125n}
.param tstop={tstart + tint}
.param tsample={tstop + 10n}
.param tfirst={tsample + 31.25n}
.param tmsb1={tsample + 62.5n}
.param tmsb2={tsample + 125n}
.param tmid1={tsample + 187.5n}
.param tmid2={tsample + 250n}
.param tend={tsample + 312.5n}

* SUPPLY
VDD vdda 0 {vdd}

* CONTROL INPUTS
* The cell starts from a finished conversion (code 0101_1010, top plates floating) and is reset.
VRS rs_src 0 pwl(0 {vdd} {treset} {vdd} {treset + tedge} 0 {tstart} 0 {tstart + tedge} {vdd})
VEN en_src 0 pwl(0 {vdd} {treset} {vdd} {treset + tedge} 0 {tsample} 0 {tsample + tedge} {vdd})
VBIF bif_src 0 pwl(0 0 {treset} 0 {treset + tedge} {vdd} {tfirst} {vdd} {tfirst + tedge} 0)
VD7 d7_src 0 pwl(0 0 {treset} 0 {treset + tedge} {vdd} {tmsb1} {vdd} {tmsb1 + tedge} 0 {tmsb2} 0 {tmsb2 + tedge} {vdd}
+ {tmid1} {vdd} {tmid1 + tedge} 0 {tmid2} 0 {tmid2 + tedge} {vdd})
VD6 d6_src 0 pwl(0 {vdd} {treset} {vdd} {treset + tedge} 0 {tmsb1} 0 {tmsb1 + tedge} {vdd} {tmsb2} {vdd} {tmsb2 + tedge} 0
+ {tmid1} 0 {tmid1 + tedge} {vdd} {tmid2} {vdd} {tmid2 + tedge} 0)
VD5 d5_src 0 pwl(0 0 {tmid1} 0 {tmid1 + tedge} {vdd} {tmid2} {vdd} {tmid2 + tedge} 0)
VD4 d4_src 0 pwl(0 {vdd} {treset} {vdd} {treset + tedge} 0 {tmid1} 0 {tmid1 + tedge} {vdd} {tmid2} {vdd} {tmid2 + tedge} 0)
VD3 d3_src 0 pwl(0 {vdd} {treset} {vdd} {treset + tedge} 0 {tmid1} 0 {tmid1 + tedge} {vdd} {tmid2} {vdd} {tmid2 + tedge} 0)
VD2 d2_src 0 pwl(0 0 {tmid1} 0 {tmid1 + tedge} {vdd} {tmid2} {vdd} {tmid2 + tedge} 0)
VD1 d1_src 0 pwl(0 {vdd} {treset} {vdd} {treset + tedge} 0 {tmid1} 0 {tmid1 + tedge} {vdd} {tmid2} {vdd} {tmid2 + tedge} 0)
VD0 d0_src 0 pwl(0 0 {tmid1} 0 {tmid1 + tedge} {vdd} {tmid2} {vdd} {tmid2 + tedge} 0)
RRS rs_src rs_n 100
REN en_src en_n 100
RBIF bif_src bif 100
RD7 d7_src d7 100
RD6 d6_src d6 100
RD5 d5_src d5 100
RD4 d4_src d4 100
RD3 d3_src d3 100
RD2 d2_src d2 100
RD1 d1_src d1 100
RD0 d0_src d0 100

* INTEGRATION CURRENT
* The core's own first stage and one mixer set the common mode at the corner, with the LO
* static and no RF. INT falls 10 ns before EN_N rises, so the IF drop is static at the
* sampling instant. The extracted mixer takes several ns to turn off at slow, and with 2 ns
* the first step read 1.7 LSB off.
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias
RRF rf 0 50
XRF rf rfg rfr vg 0 wdac_rf
XWDAC rfg rfr vg code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code vbp fp fn vcas vdda 0 wdac
XMIX fp fn vcas lop lon chop int inth mp mn vdda 0 mixer
VSP ifp mp 0
VSN ifn mn 0
VCODE code 0 0
VLOP lop 0 {vdd}
VLON lon 0 0
VCHOP chop 0 0
VINTH inth 0 {vdd}
VINT int 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vdd} {tstop} {vdd} {tstop + tedge} 0)

* SIGNAL
* 0.84 uA of differential current, about 55 LSB on the top plates, split evenly between the
* sides so that the common mode stays the core's.
ISP ifp 0 pwl(0 0 {tstart} 0 {tstart + tedge} 0.42u {tstop} 0.42u {tstop + tedge} 0)
ISN vdda ifn pwl(0 0 {tstart} 0 {tstart + tedge} 0.42u {tstop} 0.42u {tstop + tedge} 0)

* DEVICE UNDER TEST AND COMPARATOR LOAD
* CLKC stays low, so comparator kickback is left out of the settling figures.
XDUT ifp ifn topp topn bif en_n rs_n d7 d6 d5 d4 d3 d2 d1 d0 vdda 0 cdac
XCMP topp topn clkc out vdda 0 comparator
VCLK clk_src 0 0
RCLK clk_src clkc 100
COUT out 0 5f

* LEFTOVER STATE OF THE PREVIOUS READING
.ic v(topp)=0.95 v(topn)=0.90 v(ifp)=0.75 v(ifn)=0.80

.csparam supply = {vdd}
.csparam t_int_start = {tstart + 20n}
.csparam t_int_stop = {tstop}
.csparam t_reset_end = {tstart - 0.2n}
.csparam t_sample = {tsample - 0.5n}
.csparam t_first = {tfirst}
.csparam t_msb1 = {tmsb1}
.csparam t_msb2 = {tmsb2}
.csparam t_mid1 = {tmid1}
.csparam t_mid2 = {tmid2}
.csparam t_end = {tend}

.control
save v(topp) v(topn) v(ifp) v(ifn) v(xdut.lowp) v(xdut.lown) v(xdut.platep7) v(xdut.platen7) i(vsp) i(vsn)
tran 50p $&t_end 0 0.5n

* Resample on the 50 ps grid so that a time maps to an index. meas is not used because its
* result lines would be read as figures.
linearize
let grid = 50e-12
let lsb = supply / 1024
let vd = v(topp) - v(topn)

* RESET RESIDUE
let k = floor(t_reset_end / grid)
let a = abs(supply - v(ifp)[k])
let b = abs(supply - v(ifn)[k])
let res_if = (a + b + abs(a - b)) / 2
let a = abs(supply - v(topp)[k])
let b = abs(supply - v(topn)[k])
let res_top = (a + b + abs(a - b)) / 2
let a = abs(supply - v(xdut.lowp)[k])
let b = abs(supply - v(xdut.lown)[k])
let res_low = (a + b + abs(a - b)) / 2
let a = abs(supply - v(xdut.platep7)[k])
let b = abs(supply - v(xdut.platen7)[k])
let res_msb = (a + b + abs(a - b)) / 2

* FIRST STEP AGAINST CHARGE CONSERVATION
* The parasitic capacitance on the top plates attenuates the IF difference and the DAC's
* steps alike, so no code moves by it. The prediction is scaled by the DAC's own MSB step
* (code 128 to 64) of this run, and the error is the charge lost or gained.
let k = floor(t_sample / grid)
let drop_p = supply - v(ifp)[k]
let drop_n = supply - v(ifn)[k]
let k = floor(t_msb1 / grid) - 4
let k_msb = floor(t_msb2 / grid) - 4
let msb_step = abs(vd[k_msb] - vd[k]) / lsb
let predicted = (drop_p - drop_n + supply / 2048) * msb_step / 64
let error = (vd[k] - predicted) / lsb
let common = (v(topp)[k] + v(topn)[k]) / 2

* SETTLING TO 0.25 LSB
* Each step is held two clocks and settles against its value 0.2 ns before the next step.
compose starts values 0 0 0 0 0
compose ends values 0 0 0 0 0
let starts[0] = t_first
let starts[1] = t_msb1
let starts[2] = t_msb2
let starts[3] = t_mid1
let starts[4] = t_mid2
let ends[0] = t_msb1
let ends[1] = t_msb2
let ends[2] = t_mid1
let ends[3] = t_mid2
let ends[4] = t_end
let settle = vector(5)
let j = 0
while j < 5
let edge = starts[j] + 50e-12
let k = floor(ends[j] / grid) - 4
let stop = time[k]
let final = vd[k]
let unsettled = (time ge edge) and (time le stop) and (abs(vd - final) gt 0.25 * lsb)
let last = vecmax(time * unsettled)
let settle[j] = (last gt edge) * (last - edge)
let j = j + 1
end

let reset_if = 1000 * res_if
let reset_top = 1000 * res_top
let reset_plate = 1000 * (res_low + res_msb + abs(res_low - res_msb)) / 2
let t_step1 = 1e9 * settle[0]
let t_msb = 1e9 * vecmax(settle[1,2])
let t_mid = 1e9 * vecmax(settle[3,4])
let drop_pm = 1000 * drop_p
let drop_nm = 1000 * drop_n
let window = (time ge t_int_start) and (time le t_int_stop)
let current = 1e6 * (mean((i(vsp) + i(vsn)) * window) / mean(window)) / 2
echo "IF drops at sampling: P $&drop_pm mV, N $&drop_nm mV"
echo "if_current_ua = $&current"
echo "reset_if_mv = $&reset_if"
echo "reset_top_mv = $&reset_top"
echo "reset_plate_mv = $&reset_plate"
echo "first_cm_v = $&common"
echo "msb_step_lsb = $&msb_step"
echo "first_error_lsb = $&error"
echo "t_first_ns = $&t_step1"
echo "t_msb_ns = $&t_msb"
echo "t_mid_ns = $&t_mid"
rusage all
.endc
