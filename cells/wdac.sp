.subckt wdac RFG RFR VG T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 VBP FP FN VCAS VDDA VSSA

* SHARED DUMMY PAIR
* Takes the current of every slice that is off and splits it evenly between FP and FN,
* so the folding diodes, mirrors and quads keep one bias at every code.
XMDP FP VG SD SD sg13_lv_pmos w=32u l=0.5u ng=8       $ eight 4 um fingers, as wide as 32 slices, so its density never exceeds a slice's
XMDN FN VG SD SD sg13_lv_pmos w=32u l=0.5u ng=8

* FOLDING DIODES
XMFP FP FP VSSA VSSA sg13_lv_nmos w=40u l=0.5u ng=40    $ 40 fingers of 1 um; each mirror half in a mixer is one such finger, k = 2/40
XMFN FN FN VSSA VSSA sg13_lv_nmos w=40u l=0.5u ng=40

* FEEDTHROUGH NEUTRALISATION
* Every P-side gate couples into FP through its Cgd at every code. An equal capacitance
* from RFG to FN, and from RFR to FP for symmetry, makes that feedthrough common mode.
XMXP FN RFG FN VDDA sg13_lv_pmos w=15u l=0.5u ng=5      $ off, source on drain; five fingers, as only the gate overlap matters; width set by the extracted code-0 feedthrough
XMXN FP RFR FP VDDA sg13_lv_pmos w=15u l=0.5u ng=5

* CASCODE BIAS FOR THE MIXER MIRRORS
* Half a unit-source copy into a replica of a folding-diode finger under a replica of a
* mirror cascode, each 1.25 um wide so that it runs at the current density of the device
* it copies. VCAS then holds every mirror output drain near FP, so k follows geometry and
* not VDDA.
XMRU VCAS VBP VDDA VDDA sg13_lv_pmos w=1.9u l=1u             $ 2.5 uA, 1.9 um because a 2 um finger draws 5 percent more per um than the unit
XMRK VCAS VCAS RK VSSA sg13_lv_nmos w=1.25u l=0.3u
XMRF RK RK VSSA VSSA sg13_lv_nmos w=1.25u l=0.5u             $ 2.1 uA/um at typical, within 4 percent of a folding finger at every corner
XCCAS VCAS VSSA cap_cmim w=20u l=20u                          $ about 0.6 pF against LO and RF coupling through the cascode gates

* UNIT SLICES
* One instance per slice, never m=, so each draws its own mismatch.
XS0 T0 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS1 T1 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS2 T2 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS3 T3 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS4 T4 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS5 T5 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS6 T6 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS7 T7 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS8 T8 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS9 T9 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS10 T10 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS11 T11 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS12 T12 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS13 T13 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS14 T14 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS15 T15 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS16 T16 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS17 T17 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS18 T18 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS19 T19 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS20 T20 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS21 T21 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS22 T22 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS23 T23 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS24 T24 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS25 T25 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS26 T26 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS27 T27 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS28 T28 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS29 T29 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
XS30 T30 RFG RFR VBP SD FP FN VDDA VSSA wdac_slice

* KEEPER
* A 32nd slice with its code on VSSA, so one unit always flows through the dummy pair. At
* code 31 the pair would otherwise cut off, and SD then takes 30 to 40 ns to recharge when
* the code falls from the window's peak, which dips the IF current by 16 percent.
XSK VSSA RFG RFR VBP SD FP FN VDDA VSSA wdac_slice
.ends wdac


.subckt wdac_slice T RFG RFR VBP SD FP FN VDDA VSSA
* CODE DRIVER
XMDN1 TB T VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u          $ minimum drivers, the code moves every 62.5 ns
XMDP1 TB T VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMDN2 TD TB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMDP2 TD TB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* UNIT SOURCE AND STEERING
XMU U VBP VDDA VDDA sg13_lv_pmos w=4u l=1u                $ 5 uA, long for matching, VDSAT about 0.1 V
XMSA U TB S S sg13_lv_pmos w=1u l=0.13u                  $ to the own pair while T is high
XMSD U TD SD SD sg13_lv_pmos w=1u l=0.13u                $ to the dummy pair while T is low

* INPUT PAIR
* The n-well is tied to the slice source, so the pair has no body effect.
XMP FP RFG S S sg13_lv_pmos w=1u l=0.5u                  $ gm/Id about 10 at 2.5 uA, 90 mV drive steers about 45 percent
XMN FN RFR S S sg13_lv_pmos w=1u l=0.5u
.ends wdac_slice
