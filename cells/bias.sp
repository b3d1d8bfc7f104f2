.subckt bias IBIAS VBP VG NBIAS ISAT VDDA VSSA
* REFERENCE
* A cascode diode on top of the reference gives the unit-source copy its own cascode gate,
* so that copy sees the reference's VDS at every supply instead of VDDA less a PMOS VSG.
XMC0 IBIAS IBIAS REF VSSA sg13_lv_nmos w=10u l=0.5u ng=2  $ cascode diode, twice the reference density
XMN0 REF REF VSSA VSSA sg13_lv_nmos w=20u l=2u ng=4      $ 0.5 uA/um, 2 um long so the copies hold under unequal VDS

* NMOS COPIES
XMC1 VBP IBIAS CAS1 VSSA sg13_lv_nmos w=10u l=0.5u ng=2  $ holds the copy drain at the reference VGS, 0.09 V above VDSAT at slow
XMN1 CAS1 REF VSSA VSSA sg13_lv_nmos w=21u l=2u ng=4     $ about 10.7 uA for the unit-source diode, 7 percent up so the slow-corner drop keeps the top plates above 0.8 V
XMN2 ISAT REF VSSA VSSA sg13_lv_nmos w=4.4u l=2u         $ 2.5 uA through the satdet threshold resistor, narrower because DIBL adds 14 percent at its higher VDS
* The VG replica takes a quarter of a 4/2 copy from four of them in series. A single narrow
* device (1.2 um) tracked the reference worse, 17 percent low at slow and 5 percent high at
* fast, which moved VG by 14 mV between those corners.
XMN3A VG REF STACK1 VSSA sg13_lv_nmos w=4u l=2u         $ 0.42 uA through the replica PMOS
XMN3B STACK1 REF STACK2 VSSA sg13_lv_nmos w=4u l=2u
XMN3C STACK2 REF STACK3 VSSA sg13_lv_nmos w=4u l=2u
XMN3D STACK3 REF VSSA VSSA sg13_lv_nmos w=4u l=2u

* UNIT-SOURCE DIODE
XMP1 VBP VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2        $ twice a 4/1 unit source at twice its 5 uA; at a quarter of this current the 1 GHz gain spread over codes read 0.56 dB at fast
XWVBP VBP VSSA cparasitic c=40f                           $ VBP line along the 31 slices

* PMOS COPIES
XMP2 Y VBP VDDA VDDA sg13_lv_pmos w=1.9u l=1u            $ 2.5 uA into the VG replica, 1.9 um because a 2 um finger draws 5 percent more per um than the unit
XMP3 NBIAS VBP VDDA VDDA sg13_lv_pmos w=1.6u l=1u         $ 2 uA into the NBIAS diode
XMN4 NBIAS NBIAS VSSA VSSA sg13_lv_nmos w=2u l=1u         $ 1 uA/um, as the reference

* VG REPLICA
* VG = VGS(folding diode) + I R - VSG(pair threshold). The NMOS diode runs at the folding
* density and the PMOS near threshold, so VG follows Vtn - |Vtp| across corners and the
* pairs keep their drain margin while the slice sources keep their headroom.
XMR1 Z Z VSSA VSSA sg13_lv_nmos w=1u l=0.5u             $ one folding-diode finger at 2.3 uA
XRR Y Z VSSA rppd w=0.5u l=152u b=0                       $ about 78 kohm, VG near 0.18 V at typical
XMR2 VG VG Y Y sg13_lv_pmos w=3.5u l=0.5u                $ 0.42 uA, wide so VSG sits near |Vtp|
XCVG VG VSSA cap_cmim w=25u l=25u                         $ about 1 pF, holds VG against RF coupled through the gate resistors
.ends bias
