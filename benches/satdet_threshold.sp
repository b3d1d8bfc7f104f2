saturation detector threshold

VDD vdda 0 {vdd}


* BIAS CELL, 10 UA REFERENCE FROM THE BENCH
VBENCH vbench 0 {vdd}
IBIAS vbench ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias

* IF NODES
* Each source gives the drop below VDDA. All four nodes first sit 0.5 V down (1.5 to 3 us),
* then each in turn falls 0.8 V at 0.19 V/us, about the slope during integration.
VDIP vdda srcip pwl(0 0 1u 0 1.5u 0.5 3u 0.5 3.2u 0 4u 0 8.2u 0.8 8.4u 0)
VDIN vdda srcin pwl(0 0 1u 0 1.5u 0.5 3u 0.5 3.2u 0 9u 0 13.2u 0.8 13.4u 0)
VDQP vdda srcqp pwl(0 0 1u 0 1.5u 0.5 3u 0.5 3.2u 0 14u 0 18.2u 0.8 18.4u 0)
VDQN vdda srcqn pwl(0 0 1u 0 1.5u 0.5 3u 0.5 3.2u 0 19u 0 23.2u 0.8 23.4u 0)

* integrating capacitors
RIP srcip ifip 100
RIN srcin ifin 100
RQP srcqp ifqp 100
RQN srcqn ifqn 100
CIP ifip 0 25.6p
CIN ifin 0 25.6p
CQP ifqp 0 25.6p
CQN ifqn 0 25.6p

* DEVICE UNDER TEST
XDUT ifip ifin ifqp ifqn isat nbias sat vdda 0 satdet

* controller input
XLN satb sat 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP satb sat vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

.csparam supply = {vdd}

.control
save v(sat) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 10n 24u

* FALSE TRIP AT 0.5 V
let half = supply / 2
let hold = (time ge 1e-6) and (time le 3e-6)
let false_trip = vecmax(v(sat) * hold) gt half

* TRIP POINT OF EACH NODE
* The node is falling, so its highest value while SAT is high is the trip point. A node that
* never trips reads the whole supply.
let high = v(sat) gt half
let ramp = (time ge 4e-6) and (time le 8.2e-6)
let trip_ip = supply - vecmax(v(ifip) * ramp * high)
let ramp = (time ge 9e-6) and (time le 13.2e-6)
let trip_in = supply - vecmax(v(ifin) * ramp * high)
let ramp = (time ge 14e-6) and (time le 18.2e-6)
let trip_qp = supply - vecmax(v(ifqp) * ramp * high)
let ramp = (time ge 19e-6) and (time le 23.2e-6)
let trip_qn = supply - vecmax(v(ifqn) * ramp * high)

* FIGURES
let trips = vector(4)
let trips[0] = trip_ip
let trips[1] = trip_in
let trips[2] = trip_qp
let trips[3] = trip_qn
let lowest = vecmin(trips)
let highest = vecmax(trips)
echo "threshold_v = $&trip_ip"
echo "threshold_min_v = $&lowest"
echo "threshold_max_v = $&highest"
echo "false_trip = $&false_trip"
.endc
.end
