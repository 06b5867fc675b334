* dac: rppd string from VDD to a diode pair, PMOS tree and NMOS follower
.subckt dac F0 F1 F2 F3 F4 VFINE VDD VSS

* code buffers, both polarities
XBN0 F0B F0 VSS VSS sg13_lv_nmos w=4u l=0.13u ; F0B drives 16 switch gates of 3u
XBP0 F0B F0 VDD VDD sg13_lv_pmos w=8u l=0.13u ; 2:1, settles the gates within 250 ps at ss
XCN0 G0 F0B VSS VSS sg13_lv_nmos w=8u l=0.13u ; G0 drives the other 16 gates
XCP0 G0 F0B VDD VDD sg13_lv_pmos w=16u l=0.13u ; 2:1, FO2 on F0B
XBN1 F1B F1 VSS VSS sg13_lv_nmos w=3u l=0.13u ; F1B drives 8 switch gates of 3u
XBP1 F1B F1 VDD VDD sg13_lv_pmos w=6u l=0.13u ; 2:1, settles the gates within 250 ps at ss
XCN1 G1 F1B VSS VSS sg13_lv_nmos w=5u l=0.13u ; G1 drives the other 8 gates
XCP1 G1 F1B VDD VDD sg13_lv_pmos w=10u l=0.13u ; 2:1, FO2 on F1B
XBN2 F2B F2 VSS VSS sg13_lv_nmos w=2u l=0.13u ; F2B drives 4 switch gates of 3u
XBP2 F2B F2 VDD VDD sg13_lv_pmos w=4u l=0.13u ; 2:1, settles the gates within 250 ps at ss
XCN2 G2 F2B VSS VSS sg13_lv_nmos w=3.5u l=0.13u ; G2 drives the other 4 gates
XCP2 G2 F2B VDD VDD sg13_lv_pmos w=7u l=0.13u ; 2:1, FO2 on F2B
XBN3 F3B F3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; F3B drives 2 switch gates of 4u
XBP3 F3B F3 VDD VDD sg13_lv_pmos w=3u l=0.13u ; 2:1, settles the gates within 250 ps at ss
XCN3 G3 F3B VSS VSS sg13_lv_nmos w=2.5u l=0.13u ; G3 drives the other 2 gates
XCP3 G3 F3B VDD VDD sg13_lv_pmos w=5u l=0.13u ; 2:1, FO2 on F3B
XBN4 F4B F4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; F4B drives 1 switch gates of 4u
XBP4 F4B F4 VDD VDD sg13_lv_pmos w=3u l=0.13u ; 2:1, settles the gates within 250 ps at ss
XCN4 G4 F4B VSS VSS sg13_lv_nmos w=2u l=0.13u ; G4 drives the other 1 gates
XCP4 G4 F4B VDD VDD sg13_lv_pmos w=4u l=0.13u ; 2:1, FO2 on F4B

* string
* Sections widen toward T0 because the fine cell's gain rises with VFINE. They were spaced for
* equal delay steps across tt, ss and ff from the cell's delay against VFINE.
XRT VDD T31 VSS rppd w=4.0u l=6.154u b=0 ; puts VFINE at code 31 where both edges still match at ss
XR30 T31 T30 VSS rppd w=4.0u l=0.735u b=0
XR29 T30 T29 VSS rppd w=4.0u l=0.736u b=0
XR28 T29 T28 VSS rppd w=4.0u l=0.737u b=0
XR27 T28 T27 VSS rppd w=4.0u l=0.738u b=0
XR26 T27 T26 VSS rppd w=4.0u l=0.738u b=0
XR25 T26 T25 VSS rppd w=4.0u l=0.740u b=0
XR24 T25 T24 VSS rppd w=4.0u l=0.740u b=0
XR23 T24 T23 VSS rppd w=4.0u l=0.741u b=0
XR22 T23 T22 VSS rppd w=4.0u l=0.742u b=0
XR21 T22 T21 VSS rppd w=4.0u l=0.747u b=0
XR20 T21 T20 VSS rppd w=4.0u l=0.747u b=0
XR19 T20 T19 VSS rppd w=4.0u l=0.749u b=0
XR18 T19 T18 VSS rppd w=4.0u l=0.753u b=0
XR17 T18 T17 VSS rppd w=4.0u l=0.765u b=0
XR16 T17 T16 VSS rppd w=4.0u l=0.766u b=0
XR15 T16 T15 VSS rppd w=4.0u l=0.771u b=0
XR14 T15 T14 VSS rppd w=4.0u l=0.787u b=0
XR13 T14 T13 VSS rppd w=4.0u l=0.802u b=0
XR12 T13 T12 VSS rppd w=4.0u l=0.809u b=0
XR11 T12 T11 VSS rppd w=4.0u l=0.820u b=0
XR10 T11 T10 VSS rppd w=4.0u l=0.864u b=0
XR9 T10 T9 VSS rppd w=4.0u l=0.885u b=0
XR8 T9 T8 VSS rppd w=4.0u l=0.897u b=0
XR7 T8 T7 VSS rppd w=4.0u l=0.952u b=0
XR6 T7 T6 VSS rppd w=4.0u l=1.014u b=0
XR5 T6 T5 VSS rppd w=4.0u l=1.020u b=0
XR4 T5 T4 VSS rppd w=4.0u l=1.158u b=0
XR3 T4 T3 VSS rppd w=4.0u l=1.208u b=0
XR2 T3 T2 VSS rppd w=4.0u l=1.330u b=0
XR1 T2 T1 VSS rppd w=4.0u l=1.492u b=0
XR0 T1 T0 VSS rppd w=4.0u l=1.709u b=0
XRB T0 TD VSS rppd w=4.0u l=11.385u b=0 ; lifts the string so code 0 sits just above the switches' threshold
XD2 TD TD TD1 VSS sg13_lv_nmos w=27u l=0.5u ; long channel like XF, so its Vgs follows the follower's over corners
XD1 TD1 TD1 VSS VSS sg13_lv_nmos w=20u l=0.13u ; same length as the fine cell's switches, so code 0 tracks their threshold

* selector, F0 at the taps
XS0_0 L1_0 G0 T0 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_1 L1_0 F0B T1 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_2 L1_1 G0 T2 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_3 L1_1 F0B T3 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_4 L1_2 G0 T4 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_5 L1_2 F0B T5 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_6 L1_3 G0 T6 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_7 L1_3 F0B T7 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_8 L1_4 G0 T8 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_9 L1_4 F0B T9 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_10 L1_5 G0 T10 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_11 L1_5 F0B T11 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_12 L1_6 G0 T12 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_13 L1_6 F0B T13 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_14 L1_7 G0 T14 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_15 L1_7 F0B T15 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_16 L1_8 G0 T16 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_17 L1_8 F0B T17 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_18 L1_9 G0 T18 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_19 L1_9 F0B T19 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_20 L1_10 G0 T20 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_21 L1_10 F0B T21 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_22 L1_11 G0 T22 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_23 L1_11 F0B T23 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_24 L1_12 G0 T24 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_25 L1_12 F0B T25 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_26 L1_13 G0 T26 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_27 L1_13 F0B T27 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_28 L1_14 G0 T28 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_29 L1_14 F0B T29 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_30 L1_15 G0 T30 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS0_31 L1_15 F0B T31 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_0 L2_0 G1 L1_0 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_1 L2_0 F1B L1_1 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_2 L2_1 G1 L1_2 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_3 L2_1 F1B L1_3 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_4 L2_2 G1 L1_4 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_5 L2_2 F1B L1_5 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_6 L2_3 G1 L1_6 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_7 L2_3 F1B L1_7 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_8 L2_4 G1 L1_8 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_9 L2_4 F1B L1_9 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_10 L2_5 G1 L1_10 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_11 L2_5 F1B L1_11 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_12 L2_6 G1 L1_12 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_13 L2_6 F1B L1_13 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_14 L2_7 G1 L1_14 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS1_15 L2_7 F1B L1_15 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS2_0 L3_0 G2 L2_0 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS2_1 L3_0 F2B L2_1 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS2_2 L3_1 G2 L2_2 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS2_3 L3_1 F2B L2_3 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS2_4 L3_2 G2 L2_4 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS2_5 L3_2 F2B L2_5 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS2_6 L3_3 G2 L2_6 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS2_7 L3_3 F2B L2_7 VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS3_0 L4_0 G3 L3_0 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS3_1 L4_0 F3B L3_1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS3_2 L4_1 G3 L3_2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS3_3 L4_1 F3B L3_3 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS4_0 VSEL G4 L4_0 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS4_1 VSEL F4B L4_1 VDD sg13_lv_pmos w=4u l=0.13u ng=2

* follower
XF VDD VSEL VFINE VSS sg13_lv_nmos w=20u l=0.3u ; long for a low threshold so VFINE reaches 0.73 V at ff, small enough in area that VSEL settles
XM VFINE TD1 VSS VSS sg13_lv_nmos w=30u l=0.13u ; 1.5 times the string current from XD1
XDEC VSS VFINE VSS VSS sg13_lv_nmos w=6u l=1u ; holds VFINE against the switches' gate kick
.ends dac
