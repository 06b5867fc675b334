* burtap_core: receiver, path, code registers, detector, divider and the monitor's XOR
.subckt burtap_core EXT_CLK RX_CLK CLK360 EARLY CLK_LOGIC LINE_LONG B0 B1 B2 FN0 FN1 FN2 FN3 FN4
+ SN0 SN1 SN2 SN3 APPLY_REQ MON_EN MON_PULSE VDD VSS

* receiver and path
xrx EXT_CLK RX_CLK VDD VSS rx
* RX_CLK's route is estimated here alone, and the receiver carries no wire of its own.
xwire_rx RX_CLK VSS cparasitic c=30f $ 150 um to the line, detector, divider and monitor
xpath RX_CLK TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 G0 G1 G2 G3
+ F0 F1 F2 F3 F4 B0 B1 B2 MUXOUT CLK360 VDD VDD VSS path
xwire_clk360 CLK360 VSS cparasitic c=20f $ 100 um to the detector, retime, monitor and the output pin
xbandchk TAP1 TAP10 TAP16 LINE_LONG VDD VSS bandchk

* code registers, placed between the logic and the path
xretime APPLY_REQ FN0 FN1 FN2 FN3 FN4 SN0 SN1 SN2 SN3 CLK360 MUXOUT F0 F1 F2 F3 F4
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 G0 G1 G2 G3 VDD VSS retime
xwire_k0 K0 VSS cparasitic c=6f $ 30 um to the multiplexer
xwire_k1 K1 VSS cparasitic c=6f $ 30 um
xwire_k2 K2 VSS cparasitic c=6f $ 30 um
xwire_k3 K3 VSS cparasitic c=6f $ 30 um
xwire_k4 K4 VSS cparasitic c=6f $ 30 um
xwire_k5 K5 VSS cparasitic c=6f $ 30 um
xwire_k6 K6 VSS cparasitic c=6f $ 30 um
xwire_k7 K7 VSS cparasitic c=6f $ 30 um
xwire_k8 K8 VSS cparasitic c=6f $ 30 um
xwire_k9 K9 VSS cparasitic c=6f $ 30 um
xwire_k10 K10 VSS cparasitic c=6f $ 30 um
xwire_k11 K11 VSS cparasitic c=6f $ 30 um
xwire_k12 K12 VSS cparasitic c=6f $ 30 um
xwire_k13 K13 VSS cparasitic c=6f $ 30 um
xwire_k14 K14 VSS cparasitic c=6f $ 30 um
xwire_k15 K15 VSS cparasitic c=6f $ 30 um
xwire_g0 G0 VSS cparasitic c=6f $ 30 um
xwire_g1 G1 VSS cparasitic c=6f $ 30 um
xwire_g2 G2 VSS cparasitic c=6f $ 30 um
xwire_g3 G3 VSS cparasitic c=6f $ 30 um
xwire_f0 F0 VSS cparasitic c=6f $ 30 um to the DAC
xwire_f1 F1 VSS cparasitic c=6f $ 30 um
xwire_f2 F2 VSS cparasitic c=6f $ 30 um
xwire_f3 F3 VSS cparasitic c=6f $ 30 um
xwire_f4 F4 VSS cparasitic c=6f $ 30 um

* detector and logic clock
xbbpd RX_CLK CLK360 EARLY VDD VSS bbpd
xwire_early EARLY VSS cparasitic c=10f $ 50 um to the logic
xdiv RX_CLK CLK_LOGIC VDD VSS div4
xwire_clk_logic CLK_LOGIC VSS cparasitic c=10f $ 50 um to the logic's clock tree

* monitor front end, the XOR that loads both clocks
xmonxor RX_CLK CLK360 MON_EN MON_PULSE VDD VSS mon_xor
.ends burtap_core
