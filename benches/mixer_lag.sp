mixer IF current phase lag behind FP-FN at 0.5 and 1.0 GHz, LO held

* The bias, the RF input network and wdac stay schematics, read from the project, so that
* the row is on the drawn mixer alone. All 31 slices are on, the LO is held with LOA high
* and CHOP low, and the IF nodes are held 0.2 V below VDDA.

.include $ROOT/cells/bias.sp
.include $ROOT/cells/wdac_rf.sp
.include $ROOT/cells/wdac.sp

VDDA vdda 0 {vdd}
IBIAS vdda ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias

* RF SOURCE, 50 OHM
VRF rfs 0 dc 0 ac 1
RRF rfs rf 50
XRF rf rfg rfr vg 0 wdac_rf

* WINDOW AT FULL CODE
VON on 0 {vdd}
VOFF off 0 0
XWDAC rfg rfr vg on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on vbp fp fn vcas vdda 0 wdac

* MIXER, IF HELD
XMIX fp fn vcas on off off on on mp mn vdda 0 mixer
VIFP ifp mp 0
VIFN ifn mn 0
VP vdda ifp 0.2
VN vdda ifn 0.2

.control
set num_threads=1
save v(fp) v(fn) i(vifp) i(vifn)
ac lin 3 0.5e9 1.0e9
let out = i(vifp) - i(vifn)
let in = v(fp) - v(fn)
let lag = (ph(in) - ph(out)) * 180 / pi
let lag = lag - 360 * (lag gt 180) + 360 * (lag lt -180)
let gm = mag(out) / mag(in)
let lag500 = lag[0]
let lag1g = lag[2]
let gm500 = gm[0] * 1e6
let gm1g = gm[2] * 1e6
echo "lag_deg = $&lag500"
echo "lag_1ghz_deg = $&lag1g"
echo "gm_us = $&gm500"
echo "gm_1ghz_us = $&gm1g"
rusage all
.endc
.end
