* burtap_core: receiver, path, code registers, detector, divider and the monitor's XOR
.subckt burtap_core EXT_CLK RX_CLK CLK360 EARLY CLK_LOGIC LINE_LONG B0 B1 B2 FN0 FN1 FN2 FN3 FN4
+ SN0 SN1 SN2 SN3 APPLY_REQ MON_EN MON_PULSE VDD VSS

* receiver and path
xrx EXT_CLK RX_CLK VDD VSS rx
xwire_rx RX_CLK VSS cparasitic c=30f $ 150 um to the line, detector, divider and monitor
xpath RX_CLK TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ S0 S1 S2 S3 F0 F1 F2 F3 F4 B0 B1 B2 MUXOUT CLK360 VDD VSS path
xwire_clk360 CLK360 VSS cparasitic c=20f $ 100 um to the detector, retime, monitor and the output pin
xbandchk TAP1 TAP10 TAP16 LINE_LONG VDD VSS bandchk

* code registers, placed between the logic and the path
xretime APPLY_REQ FN0 FN1 FN2 FN3 FN4 SN0 SN1 SN2 SN3 CLK360 MUXOUT F0 F1 F2 F3 F4 S0 S1 S2 S3 VDD VSS retime
xwire_s0 S0 VSS cparasitic c=6f $ 30 um to the multiplexer
xwire_s1 S1 VSS cparasitic c=6f $ 30 um
xwire_s2 S2 VSS cparasitic c=6f $ 30 um
xwire_s3 S3 VSS cparasitic c=6f $ 30 um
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
