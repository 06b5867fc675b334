* fine: load-tuned inverters, delay rises with VFINE
.subckt fine IN VFINE OUT VDD VSS

* inverters
XI1N N1 IN VSS VSS sg13_lv_nmos w=0.98u l=0.13u ; about 3 fF on MUXOUT, drives inv2 and the reset gate
XI1P N1 IN VDD VDD sg13_lv_pmos w=1.96u l=0.13u ; 2:1, FO2 delay 31 ps at tt
XI2N N2 N1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ; falling N2 edge is untimed
XI2P N2 N1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; tuned stage, its current against the load sets the gain
XI3N N3 N2 VSS VSS sg13_lv_nmos w=1.96u l=0.13u ; sharpens the slow N2 ramp
XI3P N3 N2 VDD VDD sg13_lv_pmos w=2.8u l=0.13u ; inverter threshold near VDD/2 bounds the tuned swing
XI4N OUT N3 VSS VSS sg13_lv_nmos w=3.0u l=0.13u ; CLK360 load about 35 fF, FO3
XI4P OUT N3 VDD VDD sg13_lv_pmos w=4.2u l=0.13u ; rising CLK360 is the timed edge

* switched load
XS0 N2 VFINE C0 VSS sg13_lv_nmos w=13u l=0.13u ng=2 ; low resistance so C0 follows N2, shared drain on N2
XC0 VDD C0 VDD VDD sg13_lv_pmos w=16u l=1.7u ; gate-oxide load, inverted over the whole C0 swing
XR0 C0 N1 VSS VSS sg13_lv_nmos w=2.7u l=0.13u ; empties C0 in the low phase at ss, so no edge remembers the last code
.ends fine
