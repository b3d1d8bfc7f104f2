saturation detector recovery after an overflowed reading

.param tclk=31.25n
.param tedge=100p
.param treset={tclk}
.param tintegrate={treset + 4 * tclk}
.param tend={tintegrate + tclk}

* SUPPLY AND BIAS CELL, 10 UA REFERENCE FROM THE BENCH
VDD vdda 0 {vdd}
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias

* CONTROL INPUTS
* The overflowed reading has just converted (code 0101_1010, top plates floating, bottom
* plates off IF). RS_N and EN_N fall and BIF rises at treset, and the next integration
* starts four clocks later.
VRS rs_src 0 pwl(0 {vdd} {treset} {vdd} {treset + tedge} 0 {tintegrate} 0 {tintegrate + tedge} {vdd})
VEN en_src 0 pwl(0 {vdd} {treset} {vdd} {treset + tedge} 0)
VBIF bif_src 0 pwl(0 0 {treset} 0 {treset + tedge} {vdd})
VHIGH high_src 0 {vdd}
VLOW low_src 0 0
RRS rs_src rs_n 100
REN en_src en_n 100
RBIF bif_src bif 100
RHIGH high_src high 100
RLOW low_src low 100

* BOTH ARRAYS AND THE DETECTOR
XCDACI ifip ifin topip topin bif en_n rs_n low high low high high low high low vdda 0 cdac
XCDACQ ifqp ifqn topqp topqn bif en_n rs_n low high low high high low high low vdda 0 cdac
XSAT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet
XWIFIP ifip 0 cparasitic c=30f
XWIFIN ifin 0 cparasitic c=30f
XWIFQP ifqp 0 cparasitic c=30f
XWIFQN ifqn 0 cparasitic c=30f

* controller input
XLN satb sat 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP satb sat vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* SATURATED START
* The P nodes sit 0.75 V below VDDA, past the threshold by more than a clock of the largest
* IF current, and the N nodes 0.45 V below.
.ic v(ifip)={vdd - 0.75} v(ifqp)={vdd - 0.75} v(ifin)={vdd - 0.45} v(ifqn)={vdd - 0.45}
+ v(topip)=0.95 v(topin)=0.90 v(topqp)=0.95 v(topqn)=0.90

.csparam supply = {vdd}
.csparam t_reset = {treset}
.csparam t_integrate = {tintegrate}
.csparam t_end = {tend}

.control
save v(sat) v(ifip) v(ifqp)
tran 50p $&t_end 0 0.5n

* SAT FALL AFTER RS_N
* A run in which SAT was not high before the reset, or never falls, reads 1000 ns.
let half = supply / 2
let before = (time ge t_reset - 2n) and (time le t_reset)
let started = vecmin(v(sat) * before + supply * (1 - before)) gt half
let low = (time gt t_reset) and (v(sat) lt half)
let fall = vecmin(time * low + 1 * (1 - low)) - t_reset
let recovery = 1e9 * (started * fall + (1 - started) * 1e-6)
let recovery = (recovery lt 1000) * recovery + (recovery ge 1000) * 1000
let after = time ge t_integrate
let late = vecmax(v(sat) * after) gt half
echo "sat_recovery_ns = $&recovery"
echo "sat_at_integration = $&late"
rusage all
.endc
.end
