IF current and common-mode drop over one window

.param tedge=100p
.param treset=125n
.param twin=2u
.param tgap=250n
.param tstart2={treset + twin + tgap}
.param twin2=4u

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias

* NO RF, 50 OHM SOURCE
RRF rf 0 50
XRF rf rfg rfr vg 0 wdac_rf

* LO HELD IN ONE PHASE
* The on quad devices see VDDA on their gates, as in the high half of each LO cycle.
VLOH loh_s 0 {vdd}
VLOL lol_s 0 0
RLOIP loh_s loip 50
RLOIN lol_s loin 50
RLOQP loh_s loqp 50
RLOQN lol_s loqn 50

* CONTROLS
* A 2 us window in the 500 kHz mode, a second reset, then a 4 us window with INTH low.
VRS rs_s 0 pwl(0 0 {treset} 0 {treset + tedge} {vdd} {tstart2 - treset} {vdd} {tstart2 - treset + tedge} 0
+ {tstart2} 0 {tstart2 + tedge} {vdd})
VINT int_s 0 pwl(0 0 {treset} 0 {treset + tedge} {vdd} {treset + twin} {vdd} {treset + twin + tedge} 0
+ {tstart2} 0 {tstart2 + tedge} {vdd} {tstart2 + twin2} {vdd} {tstart2 + twin2 + tedge} 0)
VINTH inth_s 0 pwl(0 0 {treset} 0 {treset + tedge} {vdd} {treset + twin} {vdd} {treset + twin + tedge} 0)
VLOW low_s 0 0
VBIF bif_s 0 {vdd}
RRS rs_s rs_n 100
RINT int_s int 100
RINTH inth_s inth 100
RLOW low_s low 100
RBIF bif_s bif 100

* WINDOW DAC AT CODE 0, BOTH MIXERS AND THEIR ARRAYS
* Every slice steers into the dummy pair, which gives the mixers the same current as any code.
XWDAC rfg rfr vg low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low vbp fp fn vcas vdda 0 wdac
XMIXI fp fn vcas loip loin low int inth mip min vdda 0 mixer
XMIXQ fp fn vcas loqp loqn low int inth mqp mqn vdda 0 mixer
VSIP mip ifip 0
VSIN min ifin 0
VSQP mqp ifqp 0
VSQN mqn ifqn 0
XCDACI ifip ifin topip topin bif low rs_n low low low low low low low low vdda 0 cdac
XCDACQ ifqp ifqn topqp topqn bif low rs_n low low low low low low low low vdda 0 cdac
XSAT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet

.csparam supply = {vdd}
.csparam t_end1 = {treset + twin}
.csparam t_mid1 = {treset + twin / 2}
.csparam t_from1 = {treset + 50n}
.csparam t_end2 = {tstart2 + twin2}
.csparam t_from2 = {tstart2 + 50n}

.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(fp) v(xmixi.sp) v(xmixi.map) v(xmixq.map) i(vsip) i(vsin) i(vsqp) i(vsqn)
tran 5n 6.6u 0 20n

* 500 KHZ MODE
meas tran ip1 find v(ifip) at=$&t_end1
meas tran in1 find v(ifin) at=$&t_end1
meas tran qp1 find v(ifqp) at=$&t_end1
meas tran qn1 find v(ifqn) at=$&t_end1
meas tran cur_ip avg i(vsip) from=$&t_from1 to=$&t_end1
meas tran cur_qn avg i(vsqn) from=$&t_from1 to=$&t_end1
meas tran fold find v(fp) at=$&t_mid1
meas tran source find v(xmixi.sp) at=$&t_mid1
meas tran drain_i find v(xmixi.map) at=$&t_mid1
meas tran drain_q find v(xmixq.map) at=$&t_mid1

* 250 KHZ MODE
meas tran ip2 find v(ifip) at=$&t_end2
meas tran in2 find v(ifin) at=$&t_end2
meas tran qp2 find v(ifqp) at=$&t_end2
meas tran qn2 find v(ifqn) at=$&t_end2

* FIGURES
let lows = vector(4)
let lows[0] = ip1
let lows[1] = in1
let lows[2] = qp1
let lows[3] = qn1
let drop = supply - vecmin(lows)
let lows[0] = ip2
let lows[1] = in2
let lows[2] = qp2
let lows[3] = qn2
let drop_250k = supply - vecmin(lows)
let if_current = 1e6 * (-cur_ip)
let if_current_q = 1e6 * (-cur_qn)
let sp_fp = source - fold
let error_i = abs(drain_i - fold)
let error_q = abs(drain_q - fold)
let drain_error = 1000 * (error_i + error_q + abs(error_i - error_q)) / 2
echo "if_current_ua = $&if_current"
echo "if_current_q_ua = $&if_current_q"
echo "sp_fp_v = $&sp_fp"
echo "mirror_drain_error_mv = $&drain_error"
echo "drop_v = $&drop"
echo "drop_250k_v = $&drop_250k"
.endc
.end
