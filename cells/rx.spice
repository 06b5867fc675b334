* rx: AC-coupled self-biased inverter receiver
.subckt rx EXT_CLK RX_CLK VDD VSS

* input coupling and bias
* The feedback RC is kept near 3 ns on purpose. The droop over a half period brings the
* input closer to the trip point before each edge, which saves about 30 ps at 0.4 V pp
* and still leaves 100 mV of margin at 480 MHz and ss.
XC EXT_CLK IN cap_cmim w=14u l=14u $ about 290 fF, ten times stage 1 gate and Miller load
XR IN A VSS rppd w=0.5u l=20u $ about 10.5 kohm, RC 3 ns, settles well inside 20 ns

* self-biased stage
XP1 A IN VDD VDD sg13_lv_pmos w=8u l=0.13u $ 2:1 puts the trip near VDD/2 (12.7 vs 18.4 uA/um at 0.6 V, tt)
XN1 A IN VSS VSS sg13_lv_nmos w=4u l=0.13u $ gm/ID 10 at the trip (tt), gm near 0.7 mS for a fast first stage

* buffers
XP2 B A VDD VDD sg13_lv_pmos w=3u l=0.13u $ small load on stage 1, same 2:1 so its threshold sits at the bias
XN2 B A VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ small load on stage 1
XP3 C B VDD VDD sg13_lv_pmos w=6u l=0.13u $ fanout 2
XN3 C B VSS VSS sg13_lv_nmos w=3u l=0.13u $ fanout 2
XP4 RX_CLK C VDD VDD sg13_lv_pmos w=12u l=0.13u $ about 90 fF load, equal edges at 2:1 (FO4 45.8/46.0 ps, tt)
XN4 RX_CLK C VSS VSS sg13_lv_nmos w=6u l=0.13u $ about 90 fF load at fanout near 5
.ends
