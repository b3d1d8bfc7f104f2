LO buffer of one mixer at 1 GHz
.option reltol=1e-3

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias
XSAT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet

* FOLDING NODES FROM THE WINDOW DAC AT CODE 0
XRF rf rfg rfr vg 0 wdac_rf
XWDAC rfg rfr vg off off off off off off off off off off off off off off off off off off off off off off off off off off off off off off off vbp fp fn vcas vdda 0 wdac
RRF rf 0 50

* LO, 50 OHM, 80 PS EDGES
VLOP lop_s 0 pulse(0 {vdd} 0 80p 80p 0.42n 1n)
VLON lon_s 0 pulse({vdd} 0 0 80p 80p 0.42n 1n)
RLOP lop_s lop 50
RLON lon_s lon 50

* CONTROLS
VON on 0 {vdd}
VOFF off 0 0
VBIF bif 0 {vdd}
VRSN rs_n 0 {vdd}

* MIXER UNDER TEST, ITS TWIN AND THEIR ARRAYS
VDDMIX vddmix 0 {vdd}
XMIXI fp fn vcas lop lon off on on ifip ifin vddmix 0 mixer
XMIXQ fp fn vcas lop lon off on on ifqp ifqn vdda 0 mixer
XCDACI ifip ifin topip topin bif off rs_n off off off off off off off off vdda 0 cdac
XCDACQ ifqp ifqn topqp topqn bif off rs_n off off off off off off off off vdda 0 cdac
.ic v(ifip)={vdd-0.2} v(ifin)={vdd-0.2} v(ifqp)={vdd-0.2} v(ifqn)={vdd-0.2}

.control
save v(xmixi.loa) v(xmixi.lob) i(vddmix) v(vddmix)
tran 10p 12n 0 10p
meas tran level avg v(vddmix) from=4n to=12n
let low_level = 0.2 * level
let mid_level = 0.5 * level
let high_level = 0.8 * level
meas tran rise_a trig v(xmixi.loa) val=$&low_level rise=5 targ v(xmixi.loa) val=$&high_level rise=5
meas tran fall_a trig v(xmixi.loa) val=$&high_level fall=5 targ v(xmixi.loa) val=$&low_level fall=5
meas tran high_a trig v(xmixi.loa) val=$&mid_level rise=5 targ v(xmixi.loa) val=$&mid_level fall=5
meas tran high_b trig v(xmixi.lob) val=$&mid_level rise=5 targ v(xmixi.lob) val=$&mid_level fall=6
meas tran cross trig v(xmixi.loa) val=$&mid_level rise=5 targ v(xmixi.lob) val=$&mid_level fall=5
meas tran supply avg i(vddmix) from=4n to=12n
let edge_ps = 1e12 * (rise_a * (rise_a ge fall_a) + fall_a * (rise_a lt fall_a))
let duty_a = 100 * high_a / 1n - 50
let duty_b = 100 * high_b / 1n - 50
let duty_error_pct = abs(duty_a) * (abs(duty_a) ge abs(duty_b)) + abs(duty_b) * (abs(duty_a) lt abs(duty_b))
let skew_ps = abs(cross) * 1e12
let buffer_power_uw = -supply * level * 1e6
echo "lo_edge_ps = $&edge_ps"
echo "lo_duty_error_pct = $&duty_error_pct"
echo "lo_skew_ps = $&skew_ps"
echo "lo_power_uw = $&buffer_power_uw"
.endc
.end
