wdac code-0 feedthrough from RF to FP-FN, in slice equivalents

* Every P-side gate stays on RFG at every code, so its Cgd (and any drawn RFG wire beside
* FP) injects RF into FP through a rectangular window (design review, finding 12).
* Figure: |v(fp)-v(fn)| at code 0 over the change that one slice makes (code 0 to code 1),
* at 0.5 and 1.0 GHz; feed_slices is the worse of the two.

.param code1=0

* The bias and the RF input network stay schematics here (no layout yet), read from the
* project so that the row is on the drawn wdac alone.
.include $ROOT/cells/bias.sp
.include $ROOT/cells/wdac_rf.sp

VDDA vdda 0 {vdd}
IBIAS vdda ibias 10u
XBIAS ibias vbp vg nbias isat vdda 0 bias

* RF SOURCE, 50 OHM
VRF rfs 0 dc 0 ac 1
RRF rfs rf 50
XRF rf rfg rfr vg 0 wdac_rf

* CODE 0, OR CODE 1 WHEN code1 = 1 (T0 is the first slice that the code turns on)
VT0 t0 0 {code1*vdd}
XWDAC rfg rfr vg t0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbp fp fn vcas vdda 0 wdac

.control
set num_threads=1
save v(fp) v(fn)
ac lin 11 0.5e9 1e9
let d0 = v(fp) - v(fn)
alterparam code1=1
reset
ac lin 11 0.5e9 1e9
let d1 = v(fp) - v(fn)
let feed = mag(ac1.d0) / mag(d1 - ac1.d0)
let f500 = feed[0]
let f1g = feed[10]
let fw = f500 * (f500 ge f1g) + f1g * (f1g gt f500)
echo "feed_slices_500mhz = $&f500"
echo "feed_slices_1ghz = $&f1g"
echo "feed_slices = $&fw"
rusage all
.endc
.end
