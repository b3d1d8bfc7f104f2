.subckt bias IBIAS VBP VG NBIAS ISAT VDDA VSSA
* REFERENCE
* A cascode diode on top of the reference gives the unit-source copy its own cascode gate,
* so that copy sees the reference's VDS at every supply instead of VDDA less a PMOS VSG.
XMC0 IBIAS IBIAS REF VSSA sg13_lv_nmos w=10u l=0.5u ng=2  $ cascode diode, twice the reference density
XMN0 REF REF VSSA VSSA sg13_lv_nmos w=20u l=2u ng=4      $ 0.5 uA/um, 2 um long so the copies hold under unequal VDS

* NMOS COPIES
XMC1 VBP IBIAS CAS1 VSSA sg13_lv_nmos w=10u l=0.5u ng=2  $ holds the copy drain at the reference VGS, 0.09 V above VDSAT at slow
XMN1 CAS1 REF VSSA VSSA sg13_lv_nmos w=21u l=2u ng=4     $ about 10.7 uA for the unit-source diode, 7 percent up so the slow-corner drop keeps the top plates above 0.8 V
XMN2 ISAT REF VSSA VSSA sg13_lv_nmos w=17.6u l=2u ng=4   $ 10 uA through the satdet threshold resistor, narrower because DIBL adds 20 percent at its higher VDS
XMN3 VG REF VSSA VSSA sg13_lv_nmos w=4u l=2u             $ 2 uA through the replica PMOS

* UNIT-SOURCE DIODE
XMP1 VBP VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2        $ twice a 4/1 unit source at twice its 5 uA
XWVBP VBP VSSA cparasitic c=40f                           $ VBP line along the 31 slices

* PMOS COPIES
XMP2 Y VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2          $ 10 uA into the VG replica
XMP3 NBIAS VBP VDDA VDDA sg13_lv_pmos w=1.6u l=1u         $ 2 uA into the NBIAS diode
XMN4 NBIAS NBIAS VSSA VSSA sg13_lv_nmos w=2u l=1u         $ 1 uA/um, as the reference

* VG REPLICA
* VG = VGS(folding diode) + I R - VSG(pair threshold). The NMOS diode runs at the folding
* density and the PMOS near threshold, so VG follows Vtn - |Vtp| across corners and the
* pairs keep their drain margin while the slice sources keep their headroom.
XMR1 Z Z VSSA VSSA sg13_lv_nmos w=3u l=0.5u ng=3        $ 8 uA at about the 2.4 uA/um of the folding diodes
XRR Y Z VSSA rppd w=0.5u l=38u b=0                        $ about 20 kohm, VG near 0.21 V at typical splits the slow-corner headroom evenly
XMR2 VG VG Y Y sg13_lv_pmos w=10u l=0.5u ng=2             $ 2 uA, wide so VSG sits near |Vtp|
XCVG VG VSSA cap_cmim w=25u l=25u                         $ about 1 pF, holds VG against RF coupled through the gate resistors
.ends bias
