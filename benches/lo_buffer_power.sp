* SETTINGS
.param lo_edge=80p
.param two_pi=6.283185307179586
.param lo_sharpness={2/(two_pi*lo_frequency*lo_edge)}
.param settle_time=4n
.param stop_time={settle_time + 8/lo_frequency}
.csparam settle_time={settle_time}
.csparam stop_time={stop_time}
.csparam supply={vdd}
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

* LO, 50 OHM
.include lo_quadrature.inc

* CONTROLS
VON on 0 {vdd}
VOFF off 0 0
VBIF bif 0 {vdd}
VRSN rs_n 0 {vdd}

* MIXERS ON THEIR OWN SUPPLY, AND THEIR ARRAYS
VDDMIX vddmix 0 {vdd}
XMIXI fp fn vcas loip loin off on on ifip ifin vddmix 0 mixer
XMIXQ fp fn vcas loqp loqn off on on ifqp ifqn vddmix 0 mixer
XCDACI ifip ifin topip topin bif off rs_n off off off off off off off off vdda 0 cdac
XCDACQ ifqp ifqn topqp topqn bif off rs_n off off off off off off off off vdda 0 cdac
.ic v(ifip)={vdd-0.2} v(ifin)={vdd-0.2} v(ifqp)={vdd-0.2} v(ifqn)={vdd-0.2}

.control
save i(vddmix)
tran 10p $&stop_time 0 10p
meas tran supply_current avg i(vddmix) from=$&settle_time to=$&stop_time
let lo_power_uw = -supply_current * supply * 1e6
echo "result lo_power_uw = $&lo_power_uw"
rusage all
.endc
