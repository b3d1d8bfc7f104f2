.subckt cdac IFP IFN TOPP TOPN BIF EN_N RS_N D7 D6 D5 D4 D3 D2 D1 D0 VDDA VSSA

* CAPACITOR ARRAY, P SIDE
* Each square is sized so that its area term plus the model's sidewall term gives k x 12.5 fF
* at typical, which keeps the binary ratios exact although the plates differ in size.
XC1 TOPP HIGHP cap_cmim w=61.0477u l=61.0477u  ; CA1, 448 Cu, two devices below the 5625 um2 limit
XC2 TOPP HIGHP cap_cmim w=61.0477u l=61.0477u  ; CA1, 448 Cu
XC3 TOPP LOWP cap_cmim w=61.0477u l=61.0477u   ; CA2, 448 Cu
XC4 TOPP LOWP cap_cmim w=61.0477u l=61.0477u   ; CA2, 448 Cu
XC5 TOPP LOWP cap_cmim w=2.8339u l=2.8339u     ; dummy, 1 Cu, switches with CA2
XC6 TOPP PLATEP7 cap_cmim w=32.6066u l=32.6066u ; 128 Cu
XC7 TOPP PLATEP6 cap_cmim w=23.0407u l=23.0407u ; 64 Cu
XC8 TOPP PLATEP5 cap_cmim w=16.2767u l=16.2767u ; 32 Cu
XC9 TOPP PLATEP4 cap_cmim w=11.4938u l=11.4938u ; 16 Cu
XC10 TOPP PLATEP3 cap_cmim w=8.1118u l=8.1118u  ; 8 Cu
XC11 TOPP PLATEP2 cap_cmim w=5.7204u l=5.7204u  ; 4 Cu
XC12 TOPP PLATEP1 cap_cmim w=4.0295u l=4.0295u  ; 2 Cu
XC13 TOPP PLATEP0 cap_cmim w=2.8339u l=2.8339u  ; 1 Cu

* CAPACITOR ARRAY, N SIDE, SIZED AS THE P SIDE
XC14 TOPN HIGHN cap_cmim w=61.0477u l=61.0477u
XC15 TOPN HIGHN cap_cmim w=61.0477u l=61.0477u
XC16 TOPN LOWN cap_cmim w=61.0477u l=61.0477u
XC17 TOPN LOWN cap_cmim w=61.0477u l=61.0477u
XC18 TOPN LOWN cap_cmim w=2.8339u l=2.8339u
XC19 TOPN PLATEN7 cap_cmim w=32.6066u l=32.6066u
XC20 TOPN PLATEN6 cap_cmim w=23.0407u l=23.0407u
XC21 TOPN PLATEN5 cap_cmim w=16.2767u l=16.2767u
XC22 TOPN PLATEN4 cap_cmim w=11.4938u l=11.4938u
XC23 TOPN PLATEN3 cap_cmim w=8.1118u l=8.1118u
XC24 TOPN PLATEN2 cap_cmim w=5.7204u l=5.7204u
XC25 TOPN PLATEN1 cap_cmim w=4.0295u l=4.0295u
XC26 TOPN PLATEN0 cap_cmim w=2.8339u l=2.8339u

* CONTROL DRIVERS
* The IF gates turn off before the footers turn on, and the headers turn on last. A header
* that led the footer would lift the floating top plate above VDDA by the IF drop and
* forward-bias the drain of the top-plate switch.
XM1 BIFB BIF VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1       ; small load for the bridge
XM2 BIFB BIF VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XM3 TRACK BIFB VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2       ; fast fall, IF gates off first
XM4 TRACK BIFB VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1     ; weak, IF gates on late
XM5 TRACKB TRACK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1   ; weak, IF gates on late
XM6 TRACKB TRACK VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2     ; fast rise, IF gates off first
XM7 REF TRACK VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1        ; footers off early in reset
XM8 REF TRACK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1        ; weak, footers on after the IF gates are off
XM9 REFB REF VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1         ; headers on after the footers
XM10 REFB REF VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2        ; headers off early in reset

XM11 TOPSET EN_N VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1   ; small load for the bridge
XM12 TOPSET EN_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XM13 TOPSETB TOPSET VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1  ; drives two 12 um switch gates
XM14 TOPSETB TOPSET VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XM15 RESET RS_N VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1    ; small load for the bridge
XM16 RESET RS_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XM17 RESETB RESET VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1    ; drives two 12 um switch gates
XM18 RESETB RESET VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* CODE DRIVERS
* NOTDk drives the P plate inverter and BUFDk the N one, so the P plate follows Dk.
XM19 NOTD7 D7 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1  ; minimum size, largest load is the 8.4 um bit 7 inverter
XM20 NOTD7 D7 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM21 BUFD7 NOTD7 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM22 BUFD7 NOTD7 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM23 NOTD6 D6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM24 NOTD6 D6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM25 BUFD6 NOTD6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM26 BUFD6 NOTD6 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM27 NOTD5 D5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM28 NOTD5 D5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM29 BUFD5 NOTD5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM30 BUFD5 NOTD5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM31 NOTD4 D4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM32 NOTD4 D4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM33 BUFD4 NOTD4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM34 BUFD4 NOTD4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM35 NOTD3 D3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM36 NOTD3 D3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM37 BUFD3 NOTD3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM38 BUFD3 NOTD3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM39 NOTD2 D2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM40 NOTD2 D2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM41 BUFD2 NOTD2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM42 BUFD2 NOTD2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM43 NOTD1 D1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM44 NOTD1 D1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM45 BUFD1 NOTD1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM46 BUFD1 NOTD1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM47 NOTD0 D0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM48 NOTD0 D0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM49 BUFD0 NOTD0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM50 BUFD0 NOTD0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1

* TOP PLATE AND RESET SWITCHES
XM51 TOPP TOPSETB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=4   ; about 220 ohm at slow, in the reset loop
XM52 TOPN TOPSETB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=4
XM53 IFP RESETB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=4     ; about 220 ohm at slow, in the reset loop
XM54 IFN RESETB VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=4

* REFERENCE SWITCHES
* The CA1 plate is the high rail of the bit inverters and the CA2 plate their low rail, so one
* header and one footer a side switch CA1, CA2 and all eight bits. While BIF is high both rails
* sit on IF, and the off headers and footers leak alike on the two sides whatever the code.
XM55 HIGHP REFB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=4     ; about 130 ohm at slow, CA1 and the bits
XM56 LOWP REF VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=2         ; about 110 ohm at slow, CA2 and the bits
XM57 HIGHN REFB VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=4
XM58 LOWN REF VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=2

* BIT INVERTERS, P SIDE
XM59 PLATEP7 NOTD7 LOWP VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1  ; slew-limited MSB step settles in about 10 ns at slow
XM60 PLATEP7 NOTD7 HIGHP VDDA sg13_lv_pmos w=6u l=0.13u ng=2
XM61 PLATEP6 NOTD6 LOWP VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1  ; half of bit 7
XM62 PLATEP6 NOTD6 HIGHP VDDA sg13_lv_pmos w=3u l=0.13u ng=1
XM63 PLATEP5 NOTD5 LOWP VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1  ; a quarter of bit 7
XM64 PLATEP5 NOTD5 HIGHP VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1
XM65 PLATEP4 NOTD4 LOWP VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1  ; an eighth of bit 7
XM66 PLATEP4 NOTD4 HIGHP VDDA sg13_lv_pmos w=0.75u l=0.13u ng=1
XM67 PLATEP3 NOTD3 LOWP VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum NMOS from bit 3 down
XM68 PLATEP3 NOTD3 HIGHP VDDA sg13_lv_pmos w=0.4u l=0.13u ng=1
XM69 PLATEP2 NOTD2 LOWP VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM70 PLATEP2 NOTD2 HIGHP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XM71 PLATEP1 NOTD1 LOWP VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM72 PLATEP1 NOTD1 HIGHP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XM73 PLATEP0 NOTD0 LOWP VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM74 PLATEP0 NOTD0 HIGHP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* BIT INVERTERS, N SIDE, SIZED AS THE P SIDE
XM75 PLATEN7 BUFD7 LOWN VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1
XM76 PLATEN7 BUFD7 HIGHN VDDA sg13_lv_pmos w=6u l=0.13u ng=2
XM77 PLATEN6 BUFD6 LOWN VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1
XM78 PLATEN6 BUFD6 HIGHN VDDA sg13_lv_pmos w=3u l=0.13u ng=1
XM79 PLATEN5 BUFD5 LOWN VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
XM80 PLATEN5 BUFD5 HIGHN VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1
XM81 PLATEN4 BUFD4 LOWN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM82 PLATEN4 BUFD4 HIGHN VDDA sg13_lv_pmos w=0.75u l=0.13u ng=1
XM83 PLATEN3 BUFD3 LOWN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM84 PLATEN3 BUFD3 HIGHN VDDA sg13_lv_pmos w=0.4u l=0.13u ng=1
XM85 PLATEN2 BUFD2 LOWN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM86 PLATEN2 BUFD2 HIGHN VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XM87 PLATEN1 BUFD1 LOWN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM88 PLATEN1 BUFD1 HIGHN VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XM89 PLATEN0 BUFD0 LOWN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM90 PLATEN0 BUFD0 HIGHN VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1

* IF GATES, P SIDE
* Widths follow the plate capacitance, 37 um per type in all. The plates then stay within
* 11 mV of IF in the dead zone near 0.56 V at slow, 0 C, with 7 uA drawn.
XM91 IFP TRACK HIGHP VSSA sg13_lv_nmos w=16u l=0.13u ng=4  ; CA1, 896 Cu
XM92 IFP TRACKB HIGHP VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XM93 IFP TRACK LOWP VSSA sg13_lv_nmos w=16u l=0.13u ng=4  ; CA2 and dummy, 897 Cu
XM94 IFP TRACKB LOWP VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XM95 IFP TRACK PLATEP7 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1  ; 128 Cu
XM96 IFP TRACKB PLATEP7 VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1
XM97 IFP TRACK PLATEP6 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1  ; 64 Cu
XM98 IFP TRACKB PLATEP6 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1
XM99 IFP TRACK PLATEP5 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1  ; 32 Cu
XM100 IFP TRACKB PLATEP5 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM101 IFP TRACK PLATEP4 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1  ; 16 Cu
XM102 IFP TRACKB PLATEP4 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XM103 IFP TRACK PLATEP3 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1  ; minimum width from bit 3 down
XM104 IFP TRACKB PLATEP3 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XM105 IFP TRACK PLATEP2 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM106 IFP TRACKB PLATEP2 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XM107 IFP TRACK PLATEP1 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM108 IFP TRACKB PLATEP1 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XM109 IFP TRACK PLATEP0 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM110 IFP TRACKB PLATEP0 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1

* IF GATES, N SIDE, SIZED AS THE P SIDE
XM111 IFN TRACK HIGHN VSSA sg13_lv_nmos w=16u l=0.13u ng=4
XM112 IFN TRACKB HIGHN VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XM113 IFN TRACK LOWN VSSA sg13_lv_nmos w=16u l=0.13u ng=4
XM114 IFN TRACKB LOWN VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XM115 IFN TRACK PLATEN7 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1
XM116 IFN TRACKB PLATEN7 VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1
XM117 IFN TRACK PLATEN6 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1
XM118 IFN TRACKB PLATEN6 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1
XM119 IFN TRACK PLATEN5 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
XM120 IFN TRACKB PLATEN5 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XM121 IFN TRACK PLATEN4 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XM122 IFN TRACKB PLATEN4 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XM123 IFN TRACK PLATEN3 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM124 IFN TRACKB PLATEN3 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XM125 IFN TRACK PLATEN2 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM126 IFN TRACKB PLATEN2 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XM127 IFN TRACK PLATEN1 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM128 IFN TRACKB PLATEN1 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XM129 IFN TRACK PLATEN0 VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XM130 IFN TRACKB PLATEN0 VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1

* WIRE LOADS
* Plate nodes carry the MIM bottom plate over substrate (about 7 aF/um2) plus their routes.
XCW1 TOPP VSSA cparasitic c=40f
XCW2 TOPN VSSA cparasitic c=40f
XCW3 IFP VSSA cparasitic c=30f
XCW4 IFN VSSA cparasitic c=30f
XCW5 HIGHP VSSA cparasitic c=80f
XCW6 HIGHN VSSA cparasitic c=80f
XCW7 LOWP VSSA cparasitic c=80f
XCW8 LOWN VSSA cparasitic c=80f
XCW9 PLATEP7 VSSA cparasitic c=12f
XCW10 PLATEN7 VSSA cparasitic c=12f
XCW11 PLATEP6 VSSA cparasitic c=8f
XCW12 PLATEN6 VSSA cparasitic c=8f
XCW13 PLATEP5 VSSA cparasitic c=5f
XCW14 PLATEN5 VSSA cparasitic c=5f
XCW15 PLATEP4 VSSA cparasitic c=3f
XCW16 PLATEN4 VSSA cparasitic c=3f
XCW17 TRACK VSSA cparasitic c=30f
XCW18 TRACKB VSSA cparasitic c=30f
XCW19 REFB VSSA cparasitic c=20f
XCW20 REF VSSA cparasitic c=20f
XCW21 TOPSETB VSSA cparasitic c=10f
XCW22 RESETB VSSA cparasitic c=10f
.ends
