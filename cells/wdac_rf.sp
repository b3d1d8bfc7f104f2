.subckt wdac_rf RF RFG RFR VG VSSA

* TERMINATION
XRT RF VSSA VSSA rppd w=10u l=1.6u b=0                   $ 50 ohm to match the 50 ohm source

* COUPLING AND GATE BIAS
XCP RF RFG cap_cmim w=50u l=50u                          $ about 3.8 pF, so the gate load that changes with the code (about 60 fF) moves the gain by under 0.3 dB
XCN VSSA RFR cap_cmim w=50u l=50u                        $ matches the RFG side so both gate nodes see one impedance
XRGP VG RFG VSSA rppd w=0.5u l=96u b=0                   $ 50 kohm, corner below 2 MHz with 2 pF
XRGN VG RFR VSSA rppd w=0.5u l=96u b=0
.ends wdac_rf
