* SETTINGS
.csparam if_level={if_level}
.csparam supply={vdd}

* SUPPLY
VDDA vdda 0 {vdd}

* IF NODES AT THEIR WINDOW LEVEL, AC ON THE P SIDE
VIFP ifp 0 dc {if_level} ac 1
VIFN ifn 0 dc {if_level}

* ARRAY WITH ITS COMPARATOR
* During integration EN_N is low and the top plates sit on VDDA. At the sampling instant EN_N
* rises and the top plates follow the bottom plates through the array less their own load.
VBIF bif 0 {vdd}
VENN en_n 0 0
VRSN rs_n 0 {vdd}
VCODE7 d7 0 {vdd}
VCODE d0 0 0
VCLKC clkc 0 0
XCDAC ifp ifn topp topn bif en_n rs_n d7 d0 d0 d0 d0 d0 d0 d0 vdda 0 cdac
XCMP topp topn clkc out vdda 0 comparator
XLN outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP outb out vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

.control
echo "parameters begin"
print if_level
echo "parameters end"

* CAPACITANCE OF AN IF NODE DURING INTEGRATION
save i(vifp) v(topp)
ac lin 1 1e6 1e6
let side_cap = -imag(i(vifp)) / (2*pi*1e6)
echo "result side_cap = $&side_cap"
destroy all

* TOP-PLATE TRANSFER AT THE SAMPLING INSTANT
alter venn dc = $&supply
ac lin 1 1e6 1e6
let top_transfer = real(v(topp))
echo "result top_transfer = $&top_transfer"
rusage all
.endc
