* burtap clock path, detector, divider and the monitor's XOR, parent level over the leaf cells and dline
.subckt burtap_core EXT_CLK RX_CLK CLK360 EARLY CLK_LOGIC LINE_LONG B0 B1 B2 FN0 FN1 FN2 FN3 FN4
+ SN0 SN1 SN2 SN3 APPLY_REQ MON_EN MON_PULSE VDD VSS

* receiver and line
xrx EXT_CLK RX_CLK VDD VSS rx
xline RX_CLK TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ B0 B1 B2 VDD VSS dline
xbandchk TAP1 TAP10 TAP16 LINE_LONG VDD VSS bandchk

* tap buffers
xtapbuf1 TAP1 TB1 VDD VSS tapbuf
xtapbuf2 TAP2 TB2 VDD VSS tapbuf
xtapbuf3 TAP3 TB3 VDD VSS tapbuf
xtapbuf4 TAP4 TB4 VDD VSS tapbuf
xtapbuf5 TAP5 TB5 VDD VSS tapbuf
xtapbuf6 TAP6 TB6 VDD VSS tapbuf
xtapbuf7 TAP7 TB7 VDD VSS tapbuf
xtapbuf8 TAP8 TB8 VDD VSS tapbuf
xtapbuf9 TAP9 TB9 VDD VSS tapbuf
xtapbuf10 TAP10 TB10 VDD VSS tapbuf
xtapbuf11 TAP11 TB11 VDD VSS tapbuf
xtapbuf12 TAP12 TB12 VDD VSS tapbuf
xtapbuf13 TAP13 TB13 VDD VSS tapbuf
xtapbuf14 TAP14 TB14 VDD VSS tapbuf
xtapbuf15 TAP15 TB15 VDD VSS tapbuf
xtapbuf16 TAP16 TB16 VDD VSS tapbuf

* edge selection and fine delay
xmux TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 S0 S1 S2 S3 MUXOUT VDD VSS mux16
xfine MUXOUT VFINE CLK360 VDD VSS fine
xdac F0 F1 F2 F3 F4 VFINE VDD VSS dac
xretime APPLY_REQ FN0 FN1 FN2 FN3 FN4 SN0 SN1 SN2 SN3 CLK360 MUXOUT F0 F1 F2 F3 F4 S0 S1 S2 S3 VDD VSS retime

* detector and logic clock
xbbpd RX_CLK CLK360 EARLY VDD VSS bbpd
xdiv RX_CLK CLK_LOGIC VDD VSS div4

* monitor front end, the XOR that loads both clocks
xmonxor RX_CLK CLK360 MON_EN MON_PULSE VDD VSS mon_xor
.ends burtap_core
