* SETTINGS
.csparam supply={vdd}

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias

* IF NODES
* All four fall together below VDDA, so SAT rises at the lowest of their thresholds.
VDROP vdda ifs dc 0
RIP ifs ifip 100
RIN ifs ifin 100
RQP ifs ifqp 100
RQN ifs ifqn 100

* DETECTOR AND ITS CONTROLLER INPUT
XDUT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet
XLN satb sat 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP satb sat vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

.control
save v(sat)
dc vdrop 0.3 0.9 1m
let half = supply / 2
meas dc sat_threshold when v(sat)=$&half rise=1
echo "result sat_threshold = $&sat_threshold"
rusage all
.endc
