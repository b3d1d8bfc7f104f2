.subckt sensor_core VDDA VSSA RF LOIP LOIN LOQP LOQN IBIAS
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ INT INTH CHOP RS_N EN_N BIF DI7 DI6 DI5 DI4 DI3 DI2 DI1 DI0 DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0 CLKC CMPI CMPQ SAT

* BIAS
XBIAS IBIAS VBP VG NBIAS ISAT VDDA VSSA bias

* RF INPUT AND WINDOW DAC
XRF RF RFG RFR VG VSSA wdac_rf
XWDAC RFG RFR VG T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 VBP FP FN VCAS VDDA VSSA wdac

* MIXERS
XMIXI FP FN VCAS LOIP LOIN CHOP INT INTH IFIP IFIN VDDA VSSA mixer
XMIXQ FP FN VCAS LOQP LOQN CHOP INT INTH IFQP IFQN VDDA VSSA mixer

* INTEGRATING ARRAYS AND SAR DAC
XCDACI IFIP IFIN TOPIP TOPIN BIF EN_N RS_N DI7 DI6 DI5 DI4 DI3 DI2 DI1 DI0 VDDA VSSA cdac
XCDACQ IFQP IFQN TOPQP TOPQN BIF EN_N RS_N DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0 VDDA VSSA cdac

* COMPARATORS
XCMPI TOPIP TOPIN CLKC CMPI VDDA VSSA comparator
XCMPQ TOPQP TOPQN CLKC CMPQ VDDA VSSA comparator

* SATURATION DETECTOR
XSAT IFIP IFIN IFQP IFQN ISAT NBIAS SAT VDDA VSSA satdet

* LONG ROUTES
XWFP FP VSSA cparasitic c=20f                              $ FP and FN out to both mixers
XWFN FN VSSA cparasitic c=20f
XWIFIP IFIP VSSA cparasitic c=30f                          $ IF from the quads across the arrays
XWIFIN IFIN VSSA cparasitic c=30f
XWIFQP IFQP VSSA cparasitic c=30f
XWIFQN IFQN VSSA cparasitic c=30f
.ends sensor_core
