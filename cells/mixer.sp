.subckt mixer FP FN VCAS LOP LON CHOP INT INTH IFP IFN VDDA VSSA
* ENABLE DRIVERS
XMIN1 INTB INT VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMIP1 INTB INT VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMIN2 INTD INTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMIP2 INTD INTB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMHN1 INTHB INTH VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMHP1 INTHB INTH VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMHN2 INTHD INTHB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMHP2 INTHD INTHB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMCN1 CHB CHOP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMCP1 CHB CHOP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMCN2 CHD CHB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMCP2 CHD CHB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* MIRROR GATES
* Each mirror half takes FP or FN through a pass device and is pulled down while
* its enable is low, so no IF current flows outside integration.
XMGAP FP INTD GAP VSSA sg13_lv_nmos w=1u l=0.13u          $ passes 0.35 to 0.45 V with 0.7 V of overdrive
XMGAN FN INTD GAN VSSA sg13_lv_nmos w=1u l=0.13u
XMGBP FP INTHD GBP VSSA sg13_lv_nmos w=1u l=0.13u
XMGBN FN INTHD GBN VSSA sg13_lv_nmos w=1u l=0.13u
XMDAP GAP INTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMDAN GAN INTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMDBP GBP INTHB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMDBN GBN INTHB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* MIRROR OUTPUTS, k = 1/20
* Two halves of 1/40 each. The B half is off in the 250 kHz mode. The cascodes hold the
* output drains near FP, where the quad sources would otherwise sit at VDDA less a quad
* VGS and DIBL would raise k with the supply.
XMMAP MAP GAP VSSA VSSA sg13_lv_nmos w=1u l=0.5u           $ one finger of the folding diode
XMMBP MBP GBP VSSA VSSA sg13_lv_nmos w=1u l=0.5u
XMMAN MAN GAN VSSA VSSA sg13_lv_nmos w=1u l=0.5u
XMMBN MBN GBN VSSA VSSA sg13_lv_nmos w=1u l=0.5u
XMKAP SP VCAS MAP VSSA sg13_lv_nmos w=1u l=0.3u           $ length and density of the replica cascode, 0.3 um against DIBL
XMKBP SP VCAS MBP VSSA sg13_lv_nmos w=1u l=0.3u
XMKAN SN VCAS MAN VSSA sg13_lv_nmos w=1u l=0.3u
XMKBN SN VCAS MBN VSSA sg13_lv_nmos w=1u l=0.3u

* LO POLARITY MUX
XMXP1 LOP CHB LA VSSA sg13_lv_nmos w=1u l=0.13u           $ LOP to A while CHOP is low
XMXP2 LOP CHD LA VDDA sg13_lv_pmos w=2u l=0.13u
XMXP3 LON CHD LA VSSA sg13_lv_nmos w=1u l=0.13u           $ LON to A while CHOP is high
XMXP4 LON CHB LA VDDA sg13_lv_pmos w=2u l=0.13u
XMXN1 LON CHB LB VSSA sg13_lv_nmos w=1u l=0.13u
XMXN2 LON CHD LB VDDA sg13_lv_pmos w=2u l=0.13u
XMXN3 LOP CHD LB VSSA sg13_lv_nmos w=1u l=0.13u
XMXN4 LOP CHB LB VDDA sg13_lv_pmos w=2u l=0.13u

* LO BUFFERS
* The first stage is a NAND with INT, so both quad gates sit low and the buffers draw
* nothing outside integration. The first-stage drains and the second-stage gates take about
* half of the buffer power, so the NAND is kept narrow.
XMB1N LAB LA NA VSSA sg13_lv_nmos w=0.7u l=0.13u         $ stacked pull-down
XMB1M NA INTD VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMB1P LAB LA VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u        $ matched to the stacked pull-down for duty and skew at the slow corner
XMB1Q LAB INTD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u       $ minimum, it only holds LAB high outside integration
XMB2N LOA LAB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u       $ 94 ps edges into two quad gates at the slow corner, PMOS width sets the crossing skew
XMB2P LOA LAB VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XMB3N LBB LB NB VSSA sg13_lv_nmos w=0.7u l=0.13u
XMB3M NB INTD VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMB3P LBB LB VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XMB3Q LBB INTD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMB4N LOB LBB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMB4P LOB LBB VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u

* QUAD
XMQ1 DP LOA SP VSSA sg13_lv_nmos w=2u l=0.13u             $ short and small, Cs and the pumped charge stay low
XMQ2 DN LOB SP VSSA sg13_lv_nmos w=2u l=0.13u
XMQ3 DN LOA SN VSSA sg13_lv_nmos w=2u l=0.13u
XMQ4 DP LOB SN VSSA sg13_lv_nmos w=2u l=0.13u

* OUTPUT CROSSOVER
* Crossed while CHOP is high, so the signal keeps its sign when the LO is inverted.
XMOA1 DP CHB IFP VSSA sg13_lv_nmos w=1u l=0.13u
XMOA2 DP CHD IFP VDDA sg13_lv_pmos w=2u l=0.13u
XMOA3 DN CHB IFN VSSA sg13_lv_nmos w=1u l=0.13u
XMOA4 DN CHD IFN VDDA sg13_lv_pmos w=2u l=0.13u
XMOB1 DP CHD IFN VSSA sg13_lv_nmos w=1u l=0.13u
XMOB2 DP CHB IFN VDDA sg13_lv_pmos w=2u l=0.13u
XMOB3 DN CHD IFP VSSA sg13_lv_nmos w=1u l=0.13u
XMOB4 DN CHB IFP VDDA sg13_lv_pmos w=2u l=0.13u
.ends mixer
