* tapbuf: tap isolation inverter
.subckt tapbuf A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ twice XN for equal edges into the multiplexer
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ 40 to 59 ps at tt into a multiplexer leaf (two 1 um drains) and 20 um of wire
.ends
