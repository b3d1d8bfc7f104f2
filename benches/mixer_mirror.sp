mixer mirror ratio k: IF current over folding-diode current, IF held at VDDA

* The folding diodes and the cascode bias are drawn in wdac; here they are written as drawn
* (separate fingers), so the row is on the drawn mixer alone. Each diode carries its full
* 77.5 uA, the LO is held with LOA high, CHOP low, both mirror halves on (500 kHz mode).

VDDA vdda 0 {vdd}
IDP vdda fp 77.5u
IDN vdda fn 77.5u
XMFP fp fp 0 0 sg13_lv_nmos w=1u l=0.5u m=40
XMFN fn fn 0 0 sg13_lv_nmos w=1u l=0.5u m=40
IRK vdda vcas 2.5u
XMRK vcas vcas rk 0 sg13_lv_nmos w=1.25u l=0.3u
XMRF rk rk 0 0 sg13_lv_nmos w=1.25u l=0.5u

VLOP lop 0 {vdd}
VLON lon 0 0
VCHOP chop 0 0
VINT int 0 {vdd}
VINTH inth 0 {vdd}
VIFP vdda ifp 0
VIFN vdda ifn 0
XMIX fp fn vcas lop lon chop int inth ifp ifn vdda 0 mixer

.control
set num_threads=1
op
let kp = i(vifp) / 77.5e-6
let kn = i(vifn) / 77.5e-6
let k = (kp + kn) / 2
echo "k = $&k"
rusage all
.endc
.end
