* fine: input inverter, four load-tuned inverters in cascade, a matching untuned pair and an output inverter
.subckt fine IN VFINE OUT VDD VSS

* Each tuned node charges its MOS capacitor through a switch whose gate is VFINE, so the rising
* edge of that node waits while the capacitor climbs to VFINE less a threshold, and higher VFINE
* means a slower cell. The falling edge is not tuned. A rising CLK360 edge rises through N1 and N3
* and a falling one through N2 and N4, so both edges take two tuned delays.

* input inverter
* A tuned stage's delay follows the fall time at its input, and MUXOUT falls more slowly than a
* stage output does. The weak NMOS slows A's fall until the first tuned stage is as slow as the
* others, which sets rise less fall at code 0.
XAP A IN VDD VDD sg13_lv_pmos w=2u l=0.13u ; 2.75 um of gate on MUXOUT
XAN A IN VSS VSS sg13_lv_nmos w=0.75u l=0.13u ; set in 0.05 um steps against rise less fall at tt, ss and ff

* tuned stage 1
XP1 N1 A VDD VDD sg13_lv_pmos w=1u l=0.13u ; sets the charging current, 173 uA at tt from the gm/ID table
XN1 N1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ; takes the capacitor's charge back off N1 quickly, so the next stage sees a short tail
XS1 N1 VFINE C1 VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; wide enough to charge C1 within the plateau at the lowest useful VFINE
XC1 VDD C1 VDD VDD sg13_lv_pmos w=5u l=3u ; gate-oxide load, inverted over the whole C1 swing
XQ1 C1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ; empties C1 while N1 is low, so no edge remembers the last code

* tuned stage 2
XP2 N2 N1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 N2 N1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XS2 N2 VFINE C2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XC2 VDD C2 VDD VDD sg13_lv_pmos w=5u l=3u
XQ2 C2 N1 VSS VSS sg13_lv_nmos w=2u l=0.13u

* tuned stage 3
XP3 N3 N2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN3 N3 N2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XS3 N3 VFINE C3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XC3 VDD C3 VDD VDD sg13_lv_pmos w=5u l=3u
XQ3 C3 N2 VSS VSS sg13_lv_nmos w=2u l=0.13u

* tuned stage 4
XP4 N4 N3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4 N4 N3 VSS VSS sg13_lv_nmos w=2u l=0.13u
XS4 N4 VFINE C4 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XC4 VDD C4 VDD VDD sg13_lv_pmos w=5u l=3u
XQ4 C4 N3 VSS VSS sg13_lv_nmos w=2u l=0.13u

* matching pair
* A tuned node sits near an NMOS threshold during its plateau, which slows the next stage's fall.
* N5 and N6 repeat the stage inverter and the reset gate load, so the stage after the last plateau
* falls exactly as a tuned stage does, and their own skew cancels between the two.
XQ5 VSS N4 VSS VSS sg13_lv_nmos w=2u l=0.13u ; dummy reset gate
XP5 N5 N4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN5 N5 N4 VSS VSS sg13_lv_nmos w=2u l=0.13u
XQ6 VSS N5 VSS VSS sg13_lv_nmos w=2u l=0.13u ; dummy reset gate
XP6 N6 N5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN6 N6 N5 VSS VSS sg13_lv_nmos w=2u l=0.13u
XQ7 VSS N6 VSS VSS sg13_lv_nmos w=2u l=0.13u ; dummy reset gate

* output inverter
XOP OUT N6 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ; CLK360 load about 40 fF, FO6
XON OUT N6 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ; 2:1 for equal CLK360 edges
.ends fine
