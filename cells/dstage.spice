* dstage: two-inverter delay stage with switched cap_cmim loads
.subckt dstage IN OUT L0 L1 L2 L3 VDD VSS
XP1 MID IN VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ twice XN1 (p/n current 0.49 in the tt table), rise and fall tau within 3% at band 7
XN1 MID IN VSS VSS sg13_lv_nmos w=0.82u l=0.13u $ band 0 stage delay 117 ps at ss (limit 120), pull-down sets the rising-edge tau
XC0 MID C0 cap_cmim w=1.66u l=1.66u $ 4.4 fF, adds 0.18 of the band 0 delay at ss
XS0 C0 L0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small drain for a low band 0 residue, its load still adds 4.7 ps/fF at ss
XC1 MID C1 cap_cmim w=2.52u l=2.52u $ 9.9 fF, adds 0.39 of the band 0 delay at ss
XS1 C1 L1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ its load adds 4.6 ps/fF at ss
XC2 MID C2 cap_cmim w=3.81u l=3.81u $ 22.4 fF, adds 0.85 of the band 0 delay at ss
XS2 C2 L2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ its load adds 4.4 ps/fF at ss
XC3 MID C3 cap_cmim w=4.52u l=4.52u $ 31.4 fF, adds 1.18 of the band 0 delay at ss
XS3 C3 L3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ its load adds 4.4 ps/fF at ss
XP2 OUT MID VDD VDD sg13_lv_pmos w=2.4u l=0.13u $ twice XN2 for equal tap edges
XN2 OUT MID VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ drives next stage, tapbuf and 4 fF of wire in 39 ps at tt with a 33 ps edge (20 to 80%)
.ends
