* dac: rppd string, PMOS tree selector and NMOS follower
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
XBN4 F4B F4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; F4B drives one switch gate of 4u
XBP4 F4B F4 VDD VDD sg13_lv_pmos w=3u l=0.13u ; 2:1, settles the gates within 250 ps at ss
XCN4 G4 F4B VSS VSS sg13_lv_nmos w=2u l=0.13u ; G4 drives the other gate
XCP4 G4 F4B VDD VDD sg13_lv_pmos w=4u l=0.13u ; 2:1, FO2 on F4B

* string, tap 31 is VDD and the steps give equal fine delay steps
XR30 VDD T30 VSS rppd w=4.0u l=1.115u b=0 ; 8.9 mV at 100 uA
XR29 T30 T29 VSS rppd w=4.0u l=0.997u b=0 ; 8.2 mV at 100 uA
XR28 T29 T28 VSS rppd w=4.0u l=1.076u b=0 ; 8.7 mV at 100 uA
XR27 T28 T27 VSS rppd w=4.0u l=1.102u b=0 ; 8.8 mV at 100 uA
XR26 T27 T26 VSS rppd w=4.0u l=1.038u b=0 ; 8.4 mV at 100 uA
XR25 T26 T25 VSS rppd w=4.0u l=1.098u b=0 ; 8.8 mV at 100 uA
XR24 T25 T24 VSS rppd w=4.0u l=1.109u b=0 ; 8.9 mV at 100 uA
XR23 T24 T23 VSS rppd w=4.0u l=0.956u b=0 ; 7.9 mV at 100 uA
XR22 T23 T22 VSS rppd w=4.0u l=1.138u b=0 ; 9.1 mV at 100 uA
XR21 T22 T21 VSS rppd w=4.0u l=1.138u b=0 ; 9.1 mV at 100 uA
XR20 T21 T20 VSS rppd w=4.0u l=1.078u b=0 ; 8.7 mV at 100 uA
XR19 T20 T19 VSS rppd w=4.0u l=1.112u b=0 ; 8.9 mV at 100 uA
XR18 T19 T18 VSS rppd w=4.0u l=1.081u b=0 ; 8.7 mV at 100 uA
XR17 T18 T17 VSS rppd w=4.0u l=1.144u b=0 ; 9.1 mV at 100 uA
XR16 T17 T16 VSS rppd w=4.0u l=1.106u b=0 ; 8.9 mV at 100 uA
XR15 T16 T15 VSS rppd w=4.0u l=1.149u b=0 ; 9.1 mV at 100 uA
XR14 T15 T14 VSS rppd w=4.0u l=1.166u b=0 ; 9.2 mV at 100 uA
XR13 T14 T13 VSS rppd w=4.0u l=1.160u b=0 ; 9.2 mV at 100 uA
XR12 T13 T12 VSS rppd w=4.0u l=1.195u b=0 ; 9.4 mV at 100 uA
XR11 T12 T11 VSS rppd w=4.0u l=1.271u b=0 ; 9.9 mV at 100 uA
XR10 T11 T10 VSS rppd w=4.0u l=1.302u b=0 ; 10.1 mV at 100 uA
XR9 T10 T9 VSS rppd w=4.0u l=1.412u b=0 ; 10.8 mV at 100 uA
XR8 T9 T8 VSS rppd w=4.0u l=1.559u b=0 ; 11.8 mV at 100 uA
XR7 T8 T7 VSS rppd w=4.0u l=1.572u b=0 ; 11.9 mV at 100 uA
XR6 T7 T6 VSS rppd w=4.0u l=1.642u b=0 ; 12.3 mV at 100 uA
XR5 T6 T5 VSS rppd w=4.0u l=1.787u b=0 ; 13.2 mV at 100 uA
XR4 T5 T4 VSS rppd w=4.0u l=2.001u b=0 ; 14.6 mV at 100 uA
XR3 T4 T3 VSS rppd w=4.0u l=2.282u b=0 ; 16.4 mV at 100 uA
XR2 T3 T2 VSS rppd w=4.0u l=2.695u b=0 ; 19.1 mV at 100 uA
XR1 T2 T1 VSS rppd w=4.0u l=3.309u b=0 ; 23.0 mV at 100 uA
XR0 T1 T0 VSS rppd w=4.0u l=4.242u b=0 ; 29.0 mV at 100 uA
XRB T0 TD VSS rppd w=4.0u l=26.187u b=0 ; sets code 0 at the foot of the fine cell's curve
XD TD TD VSS VSS sg13_lv_nmos w=1.5u l=0.2u ; the follower's Vgs cancels, so VFINE at code 0 holds within 8 mV over corners

* selector, F0 at the taps
XS0_0 L1_0 G0 T0 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_1 L1_0 F0B T1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_2 L1_1 G0 T2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_3 L1_1 F0B T3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_4 L1_2 G0 T4 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_5 L1_2 F0B T5 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_6 L1_3 G0 T6 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_7 L1_3 F0B T7 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_8 L1_4 G0 T8 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_9 L1_4 F0B T9 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_10 L1_5 G0 T10 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_11 L1_5 F0B T11 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_12 L1_6 G0 T12 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_13 L1_6 F0B T13 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_14 L1_7 G0 T14 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_15 L1_7 F0B T15 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_16 L1_8 G0 T16 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_17 L1_8 F0B T17 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_18 L1_9 G0 T18 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_19 L1_9 F0B T19 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_20 L1_10 G0 T20 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_21 L1_10 F0B T21 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_22 L1_11 G0 T22 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_23 L1_11 F0B T23 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_24 L1_12 G0 T24 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_25 L1_12 F0B T25 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_26 L1_13 G0 T26 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_27 L1_13 F0B T27 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_28 L1_14 G0 T28 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_29 L1_14 F0B T29 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_30 L1_15 G0 T30 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS0_31 L1_15 F0B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; PMOS only, every tap lies above 0.84 V
XS1_0 L2_0 G1 L1_0 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_1 L2_0 F1B L1_1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_2 L2_1 G1 L1_2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_3 L2_1 F1B L1_3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_4 L2_2 G1 L1_4 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_5 L2_2 F1B L1_5 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_6 L2_3 G1 L1_6 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_7 L2_3 F1B L1_7 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_8 L2_4 G1 L1_8 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_9 L2_4 F1B L1_9 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_10 L2_5 G1 L1_10 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_11 L2_5 F1B L1_11 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_12 L2_6 G1 L1_12 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_13 L2_6 F1B L1_13 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_14 L2_7 G1 L1_14 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS1_15 L2_7 F1B L1_15 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS2_0 L3_0 G2 L2_0 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS2_1 L3_0 F2B L2_1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS2_2 L3_1 G2 L2_2 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS2_3 L3_1 F2B L2_3 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS2_4 L3_2 G2 L2_4 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS2_5 L3_2 F2B L2_5 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS2_6 L3_3 G2 L2_6 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS2_7 L3_3 F2B L2_7 VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; as narrow as the leaves, a wider switch adds more junction than it saves in resistance
XS3_0 L4_0 G3 L3_0 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 4u at the top two levels settles a 31-code step fastest at ss
XS3_1 L4_0 F3B L3_1 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 4u at the top two levels settles a 31-code step fastest at ss
XS3_2 L4_1 G3 L3_2 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 4u at the top two levels settles a 31-code step fastest at ss
XS3_3 L4_1 F3B L3_3 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 4u at the top two levels settles a 31-code step fastest at ss
XS4_0 VSEL G4 L4_0 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 4u at the top two levels settles a 31-code step fastest at ss
XS4_1 VSEL F4B L4_1 VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 4u at the top two levels settles a 31-code step fastest at ss

* follower
XF VDD VSEL VFINE VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; 5 uA/um, gm/ID 15 in the tt table, so 670 ohm against the fine cell's kicks
XM VFINE TD VSS VSS sg13_lv_nmos w=1.5u l=0.2u ; mirrors the string current, 100 uA pulls VFINE down in 150 ps
.ends dac
