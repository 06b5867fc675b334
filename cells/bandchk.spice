* bandchk: line length check on TAP1, TAP10 and TAP16
.subckt bandchk TAP1 TAP10 TAP16 LINE_LONG VDD VSS

* input buffers
XP1 N1 TAP1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter, equal tap loads
XN1 N1 TAP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, its fall opens the TAP16 sample
XP10 D10 TAP10 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter, equal tap loads
XN10 D10 TAP10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, equal tap loads
XP16 D16 TAP16 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter, equal tap loads
XN16 D16 TAP16 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, matches XN1

* The TAP16 sample is a master-slave pair of kit latches. The kit flip-flop
* keeps its old state over a window of 23 to 55 ps around the sample point,
* because its slave kicks back into the master, and 0.01T is 17 to 21 ps.
XPC CK N1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ twice XNC
XNC CK N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ its gate loads N1 to match the latch setup, sample point within 9 ps of TAP1 at all corners
XM16 M16 D16 N1 VDD VSS sg13g2_dlhq_1 $ master, open while TAP1 is low
XS16 Q16 M16 CK VDD VSS sg13g2_dlhq_1 $ slave, holds Q16 while TAP1 is low

* TAP10 sample, margin 0.1T either side
XF10 Q10 CK D10 VDD VDD VSS sg13g2_dfrbpq_1 $ reset tied off at VDD

* long when TAP16 sampled low and TAP10 sampled high
XL LINE_LONG Q10 Q16 VDD VSS sg13g2_nor2b_1 $ smallest drive, read by the logic
.ends
