* path: delay line, tap buffers, multiplexer, fine cell and DAC with their wires
.subckt path RX_CLK TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 G0 G1 G2 G3
+ F0 F1 F2 F3 F4 B0 B1 B2 MUXOUT CLK360 VDD VDD_DAC VSS

* line
xline RX_CLK TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ B0 B1 B2 VDD VSS dline

* tap buffers, placed along the line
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

* buffer to multiplexer wires, the line folded twice beside the multiplexer
xwire_tb1 TB1 VSS cparasitic c=8f $ 40 um at 0.2 fF/um
xwire_tb2 TB2 VSS cparasitic c=8f $ 40 um
xwire_tb3 TB3 VSS cparasitic c=8f $ 40 um
xwire_tb4 TB4 VSS cparasitic c=8f $ 40 um
xwire_tb5 TB5 VSS cparasitic c=8f $ 40 um
xwire_tb6 TB6 VSS cparasitic c=8f $ 40 um
xwire_tb7 TB7 VSS cparasitic c=8f $ 40 um
xwire_tb8 TB8 VSS cparasitic c=8f $ 40 um
xwire_tb9 TB9 VSS cparasitic c=8f $ 40 um
xwire_tb10 TB10 VSS cparasitic c=8f $ 40 um
xwire_tb11 TB11 VSS cparasitic c=8f $ 40 um
xwire_tb12 TB12 VSS cparasitic c=8f $ 40 um
xwire_tb13 TB13 VSS cparasitic c=8f $ 40 um
xwire_tb14 TB14 VSS cparasitic c=8f $ 40 um
xwire_tb15 TB15 VSS cparasitic c=8f $ 40 um
xwire_tb16 TB16 VSS cparasitic c=8f $ 40 um

* edge selection and fine delay
xmux TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 G0 G1 G2 G3 MUXOUT VDD VSS mux16
xwire_muxout MUXOUT VSS cparasitic c=2f $ 10 um, fine cell and retime abut the multiplexer
xfine MUXOUT VFINE CLK360 VDD VSS fine
xdac F0 F1 F2 F3 F4 VFINE VDD_DAC VSS dac $ a pin of its own, so that a bench can run the DAC from a clean supply
xwire_vfine VFINE VSS cparasitic c=6f $ 30 um from the DAC's follower
.ends path
