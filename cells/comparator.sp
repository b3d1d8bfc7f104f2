.subckt comparator INP INN CLKC OUT VDDA VSSA

* CLOCK DRIVERS
XM1 CLKN CLKC VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small gate load for the bridge
XM2 CLKN CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XM3 CLKE CLKN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1  ; drives the preamp tail and both precharge gates
XM4 CLKE CLKN VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XM5 CLKL CLKE VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1  ; one stage later, so the latch tail follows the preamp
XM6 CLKL CLKE VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2

* PREAMPLIFIER
* Double-tail structure from Schinkel et al., "A Double-Tail Latch-Type Voltage Sense Amplifier
* with 18ps Setup+Hold Time" (ISSCC 2007). The input pair drains never reach the latch.
XM7 TAIL CLKE VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1  ; about 40 uA, keeps the pair in weak inversion for gain
XM8 PREP INP TAIL VSSA sg13_lv_nmos w=60u l=0.5u ng=12  ; 30 um2 for 1 mV sigma, wide for gm/Id
XM9 PREN INN TAIL VSSA sg13_lv_nmos w=60u l=0.5u ng=12
XM10 PREP CLKE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  ; precharge within the low half
XM11 PREN CLKE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* LATCH
XM12 LTOP CLKL VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2  ; strong, so the latch fires early in the preamp ramp
XM13 LATP LATN LTOP VDDA sg13_lv_pmos w=4u l=0.5u ng=1  ; 2 um2, its offset reaches the input at about 1/4
XM14 LATN LATP LTOP VDDA sg13_lv_pmos w=4u l=0.5u ng=1
XM15 LATP LATN VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1  ; small, its offset hardly reaches the input
XM16 LATN LATP VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1
XM17 LATP PREP VSSA VSSA sg13_lv_nmos w=3u l=0.75u ng=1  ; 2.25 um2, about 0.8 mV sigma at the input
XM18 LATN PREN VSSA VSSA sg13_lv_nmos w=3u l=0.75u ng=1

* SR LATCH
XM19 SETN LATP VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum, equal load on both latch nodes
XM20 SETN LATP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XM21 RSTN LATN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XM22 RSTN LATN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XM23 Q SETN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1  ; minimum, internal node
XM24 Q QB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XM25 Q SETN SR1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1  ; stacked pair, twice the inverter width
XM26 SR1 QB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XM27 QB RSTN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XM28 QB Q VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XM29 QB RSTN SR2 VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XM30 SR2 Q VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT BUFFER
XM31 OUT QB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1  ; sub-ns edge into the route and bridge
XM32 OUT QB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* WIRE LOADS
XCW1 CLKE VSSA cparasitic c=3f
XCW2 CLKL VSSA cparasitic c=2f
XCW3 PREP VSSA cparasitic c=2f
XCW4 PREN VSSA cparasitic c=2f
XCW5 LATP VSSA cparasitic c=1f
XCW6 LATN VSSA cparasitic c=1f
XCW7 OUT VSSA cparasitic c=2f
.ends
