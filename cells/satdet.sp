.subckt satdet IFIP IFIN IFQP IFQN ISAT NBIAS SAT VDDA VSSA

* THRESHOLD
* ISAT sits at VDDA - 0.6 V because the bias cell sinks 2.5 uA through this resistor.
XR1 VDDA ISAT VSSA rppd w=0.5u l=462u b=0  ; 238 kohm with both heads, centred in the 0.545 to 0.66 V window
XCW1 ISAT VSSA cparasitic c=5f

* COMPARATOR IFIP
XM1 TIP NBIAS VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1  ; half the NBIAS diode, 1 uA
XM2 MIP IFIP TIP VSSA sg13_lv_nmos w=8u l=1u ng=2  ; weak inversion, leaves the tail 0.15 V at 1.08 V
XM3 OIP ISAT TIP VSSA sg13_lv_nmos w=8u l=1u ng=2
XM4 MIP MIP VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1  ; long for mirror matching
XM5 OIP MIP VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1

* COMPARATOR IFIN
XM6 TIN NBIAS VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
XM7 MIN IFIN TIN VSSA sg13_lv_nmos w=8u l=1u ng=2
XM8 OIN ISAT TIN VSSA sg13_lv_nmos w=8u l=1u ng=2
XM9 MIN MIN VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
XM10 OIN MIN VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1

* COMPARATOR IFQP
XM11 TQP NBIAS VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
XM12 MQP IFQP TQP VSSA sg13_lv_nmos w=8u l=1u ng=2
XM13 OQP ISAT TQP VSSA sg13_lv_nmos w=8u l=1u ng=2
XM14 MQP MQP VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
XM15 OQP MQP VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1

* COMPARATOR IFQN
XM16 TQN NBIAS VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
XM17 MQN IFQN TQN VSSA sg13_lv_nmos w=8u l=1u ng=2
XM18 OQN ISAT TQN VSSA sg13_lv_nmos w=8u l=1u ng=2
XM19 MQN MQN VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
XM20 OQN MQN VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1

* OR OF THE FOUR
* A comparator output only falls to its tail node (VDDA - 0.6 V less a VGS), so it drives a
* PMOS gain stage and not a logic gate. The four stages share one 1 uA pull-down.
XM21 BELOW OIP VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1  ; mirror size, 0.5 uA at balance against 1 uA
XM22 BELOW OIN VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
XM23 BELOW OQP VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
XM24 BELOW OQN VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
XM25 BELOW NBIAS VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1  ; 1 uA copy

* OUTPUT BUFFER
XM26 SATN BELOW VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XM27 SATN BELOW VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XM28 SAT SATN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1  ; drives the route to the controller
XM29 SAT SATN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XCW2 SAT VSSA cparasitic c=5f
.ends
