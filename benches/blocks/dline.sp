* dline: RX_CLK to every tap in all eight bands, rising edges, 533 MHz
* Written by benches/blocks/dline_table.py; change that script and run it again rather than this deck.
* Each band has its own receiver and line, so every band code is static. RX_CLK carries its wire
* and the line, and each tap its tap buffer and the buffer's wire. The detector, divider and
* monitor on RX_CLK and the multiplexer behind the buffers are left out.

vsupply vdd 0 {vdd}

* band 0
vref0 ref0 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rref0 ref0 ext_clk0 50
xrx0 ext_clk0 rx_clk0 vdd 0 rx
xwire_rx0 rx_clk0 0 cparasitic c=30f
xline0 rx_clk0 tap0_1 tap0_2 tap0_3 tap0_4 tap0_5 tap0_6 tap0_7 tap0_8 tap0_9 tap0_10 tap0_11 tap0_12 tap0_13 tap0_14 tap0_15 tap0_16
+ 0 0 0 vdd 0 dline
xtapbuf0_1 tap0_1 tb0_1 vdd 0 tapbuf
xwire_tb0_1 tb0_1 0 cparasitic c=8f
xtapbuf0_2 tap0_2 tb0_2 vdd 0 tapbuf
xwire_tb0_2 tb0_2 0 cparasitic c=8f
xtapbuf0_3 tap0_3 tb0_3 vdd 0 tapbuf
xwire_tb0_3 tb0_3 0 cparasitic c=8f
xtapbuf0_4 tap0_4 tb0_4 vdd 0 tapbuf
xwire_tb0_4 tb0_4 0 cparasitic c=8f
xtapbuf0_5 tap0_5 tb0_5 vdd 0 tapbuf
xwire_tb0_5 tb0_5 0 cparasitic c=8f
xtapbuf0_6 tap0_6 tb0_6 vdd 0 tapbuf
xwire_tb0_6 tb0_6 0 cparasitic c=8f
xtapbuf0_7 tap0_7 tb0_7 vdd 0 tapbuf
xwire_tb0_7 tb0_7 0 cparasitic c=8f
xtapbuf0_8 tap0_8 tb0_8 vdd 0 tapbuf
xwire_tb0_8 tb0_8 0 cparasitic c=8f
xtapbuf0_9 tap0_9 tb0_9 vdd 0 tapbuf
xwire_tb0_9 tb0_9 0 cparasitic c=8f
xtapbuf0_10 tap0_10 tb0_10 vdd 0 tapbuf
xwire_tb0_10 tb0_10 0 cparasitic c=8f
xtapbuf0_11 tap0_11 tb0_11 vdd 0 tapbuf
xwire_tb0_11 tb0_11 0 cparasitic c=8f
xtapbuf0_12 tap0_12 tb0_12 vdd 0 tapbuf
xwire_tb0_12 tb0_12 0 cparasitic c=8f
xtapbuf0_13 tap0_13 tb0_13 vdd 0 tapbuf
xwire_tb0_13 tb0_13 0 cparasitic c=8f
xtapbuf0_14 tap0_14 tb0_14 vdd 0 tapbuf
xwire_tb0_14 tb0_14 0 cparasitic c=8f
xtapbuf0_15 tap0_15 tb0_15 vdd 0 tapbuf
xwire_tb0_15 tb0_15 0 cparasitic c=8f
xtapbuf0_16 tap0_16 tb0_16 vdd 0 tapbuf
xwire_tb0_16 tb0_16 0 cparasitic c=8f

* band 1
vref1 ref1 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rref1 ref1 ext_clk1 50
xrx1 ext_clk1 rx_clk1 vdd 0 rx
xwire_rx1 rx_clk1 0 cparasitic c=30f
xline1 rx_clk1 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 tap1_7 tap1_8 tap1_9 tap1_10 tap1_11 tap1_12 tap1_13 tap1_14 tap1_15 tap1_16
+ vdd 0 0 vdd 0 dline
xtapbuf1_1 tap1_1 tb1_1 vdd 0 tapbuf
xwire_tb1_1 tb1_1 0 cparasitic c=8f
xtapbuf1_2 tap1_2 tb1_2 vdd 0 tapbuf
xwire_tb1_2 tb1_2 0 cparasitic c=8f
xtapbuf1_3 tap1_3 tb1_3 vdd 0 tapbuf
xwire_tb1_3 tb1_3 0 cparasitic c=8f
xtapbuf1_4 tap1_4 tb1_4 vdd 0 tapbuf
xwire_tb1_4 tb1_4 0 cparasitic c=8f
xtapbuf1_5 tap1_5 tb1_5 vdd 0 tapbuf
xwire_tb1_5 tb1_5 0 cparasitic c=8f
xtapbuf1_6 tap1_6 tb1_6 vdd 0 tapbuf
xwire_tb1_6 tb1_6 0 cparasitic c=8f
xtapbuf1_7 tap1_7 tb1_7 vdd 0 tapbuf
xwire_tb1_7 tb1_7 0 cparasitic c=8f
xtapbuf1_8 tap1_8 tb1_8 vdd 0 tapbuf
xwire_tb1_8 tb1_8 0 cparasitic c=8f
xtapbuf1_9 tap1_9 tb1_9 vdd 0 tapbuf
xwire_tb1_9 tb1_9 0 cparasitic c=8f
xtapbuf1_10 tap1_10 tb1_10 vdd 0 tapbuf
xwire_tb1_10 tb1_10 0 cparasitic c=8f
xtapbuf1_11 tap1_11 tb1_11 vdd 0 tapbuf
xwire_tb1_11 tb1_11 0 cparasitic c=8f
xtapbuf1_12 tap1_12 tb1_12 vdd 0 tapbuf
xwire_tb1_12 tb1_12 0 cparasitic c=8f
xtapbuf1_13 tap1_13 tb1_13 vdd 0 tapbuf
xwire_tb1_13 tb1_13 0 cparasitic c=8f
xtapbuf1_14 tap1_14 tb1_14 vdd 0 tapbuf
xwire_tb1_14 tb1_14 0 cparasitic c=8f
xtapbuf1_15 tap1_15 tb1_15 vdd 0 tapbuf
xwire_tb1_15 tb1_15 0 cparasitic c=8f
xtapbuf1_16 tap1_16 tb1_16 vdd 0 tapbuf
xwire_tb1_16 tb1_16 0 cparasitic c=8f

* band 2
vref2 ref2 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rref2 ref2 ext_clk2 50
xrx2 ext_clk2 rx_clk2 vdd 0 rx
xwire_rx2 rx_clk2 0 cparasitic c=30f
xline2 rx_clk2 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6 tap2_7 tap2_8 tap2_9 tap2_10 tap2_11 tap2_12 tap2_13 tap2_14 tap2_15 tap2_16
+ 0 vdd 0 vdd 0 dline
xtapbuf2_1 tap2_1 tb2_1 vdd 0 tapbuf
xwire_tb2_1 tb2_1 0 cparasitic c=8f
xtapbuf2_2 tap2_2 tb2_2 vdd 0 tapbuf
xwire_tb2_2 tb2_2 0 cparasitic c=8f
xtapbuf2_3 tap2_3 tb2_3 vdd 0 tapbuf
xwire_tb2_3 tb2_3 0 cparasitic c=8f
xtapbuf2_4 tap2_4 tb2_4 vdd 0 tapbuf
xwire_tb2_4 tb2_4 0 cparasitic c=8f
xtapbuf2_5 tap2_5 tb2_5 vdd 0 tapbuf
xwire_tb2_5 tb2_5 0 cparasitic c=8f
xtapbuf2_6 tap2_6 tb2_6 vdd 0 tapbuf
xwire_tb2_6 tb2_6 0 cparasitic c=8f
xtapbuf2_7 tap2_7 tb2_7 vdd 0 tapbuf
xwire_tb2_7 tb2_7 0 cparasitic c=8f
xtapbuf2_8 tap2_8 tb2_8 vdd 0 tapbuf
xwire_tb2_8 tb2_8 0 cparasitic c=8f
xtapbuf2_9 tap2_9 tb2_9 vdd 0 tapbuf
xwire_tb2_9 tb2_9 0 cparasitic c=8f
xtapbuf2_10 tap2_10 tb2_10 vdd 0 tapbuf
xwire_tb2_10 tb2_10 0 cparasitic c=8f
xtapbuf2_11 tap2_11 tb2_11 vdd 0 tapbuf
xwire_tb2_11 tb2_11 0 cparasitic c=8f
xtapbuf2_12 tap2_12 tb2_12 vdd 0 tapbuf
xwire_tb2_12 tb2_12 0 cparasitic c=8f
xtapbuf2_13 tap2_13 tb2_13 vdd 0 tapbuf
xwire_tb2_13 tb2_13 0 cparasitic c=8f
xtapbuf2_14 tap2_14 tb2_14 vdd 0 tapbuf
xwire_tb2_14 tb2_14 0 cparasitic c=8f
xtapbuf2_15 tap2_15 tb2_15 vdd 0 tapbuf
xwire_tb2_15 tb2_15 0 cparasitic c=8f
xtapbuf2_16 tap2_16 tb2_16 vdd 0 tapbuf
xwire_tb2_16 tb2_16 0 cparasitic c=8f

* band 3
vref3 ref3 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rref3 ref3 ext_clk3 50
xrx3 ext_clk3 rx_clk3 vdd 0 rx
xwire_rx3 rx_clk3 0 cparasitic c=30f
xline3 rx_clk3 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6 tap3_7 tap3_8 tap3_9 tap3_10 tap3_11 tap3_12 tap3_13 tap3_14 tap3_15 tap3_16
+ vdd vdd 0 vdd 0 dline
xtapbuf3_1 tap3_1 tb3_1 vdd 0 tapbuf
xwire_tb3_1 tb3_1 0 cparasitic c=8f
xtapbuf3_2 tap3_2 tb3_2 vdd 0 tapbuf
xwire_tb3_2 tb3_2 0 cparasitic c=8f
xtapbuf3_3 tap3_3 tb3_3 vdd 0 tapbuf
xwire_tb3_3 tb3_3 0 cparasitic c=8f
xtapbuf3_4 tap3_4 tb3_4 vdd 0 tapbuf
xwire_tb3_4 tb3_4 0 cparasitic c=8f
xtapbuf3_5 tap3_5 tb3_5 vdd 0 tapbuf
xwire_tb3_5 tb3_5 0 cparasitic c=8f
xtapbuf3_6 tap3_6 tb3_6 vdd 0 tapbuf
xwire_tb3_6 tb3_6 0 cparasitic c=8f
xtapbuf3_7 tap3_7 tb3_7 vdd 0 tapbuf
xwire_tb3_7 tb3_7 0 cparasitic c=8f
xtapbuf3_8 tap3_8 tb3_8 vdd 0 tapbuf
xwire_tb3_8 tb3_8 0 cparasitic c=8f
xtapbuf3_9 tap3_9 tb3_9 vdd 0 tapbuf
xwire_tb3_9 tb3_9 0 cparasitic c=8f
xtapbuf3_10 tap3_10 tb3_10 vdd 0 tapbuf
xwire_tb3_10 tb3_10 0 cparasitic c=8f
xtapbuf3_11 tap3_11 tb3_11 vdd 0 tapbuf
xwire_tb3_11 tb3_11 0 cparasitic c=8f
xtapbuf3_12 tap3_12 tb3_12 vdd 0 tapbuf
xwire_tb3_12 tb3_12 0 cparasitic c=8f
xtapbuf3_13 tap3_13 tb3_13 vdd 0 tapbuf
xwire_tb3_13 tb3_13 0 cparasitic c=8f
xtapbuf3_14 tap3_14 tb3_14 vdd 0 tapbuf
xwire_tb3_14 tb3_14 0 cparasitic c=8f
xtapbuf3_15 tap3_15 tb3_15 vdd 0 tapbuf
xwire_tb3_15 tb3_15 0 cparasitic c=8f
xtapbuf3_16 tap3_16 tb3_16 vdd 0 tapbuf
xwire_tb3_16 tb3_16 0 cparasitic c=8f

* band 4
vref4 ref4 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rref4 ref4 ext_clk4 50
xrx4 ext_clk4 rx_clk4 vdd 0 rx
xwire_rx4 rx_clk4 0 cparasitic c=30f
xline4 rx_clk4 tap4_1 tap4_2 tap4_3 tap4_4 tap4_5 tap4_6 tap4_7 tap4_8 tap4_9 tap4_10 tap4_11 tap4_12 tap4_13 tap4_14 tap4_15 tap4_16
+ 0 0 vdd vdd 0 dline
xtapbuf4_1 tap4_1 tb4_1 vdd 0 tapbuf
xwire_tb4_1 tb4_1 0 cparasitic c=8f
xtapbuf4_2 tap4_2 tb4_2 vdd 0 tapbuf
xwire_tb4_2 tb4_2 0 cparasitic c=8f
xtapbuf4_3 tap4_3 tb4_3 vdd 0 tapbuf
xwire_tb4_3 tb4_3 0 cparasitic c=8f
xtapbuf4_4 tap4_4 tb4_4 vdd 0 tapbuf
xwire_tb4_4 tb4_4 0 cparasitic c=8f
xtapbuf4_5 tap4_5 tb4_5 vdd 0 tapbuf
xwire_tb4_5 tb4_5 0 cparasitic c=8f
xtapbuf4_6 tap4_6 tb4_6 vdd 0 tapbuf
xwire_tb4_6 tb4_6 0 cparasitic c=8f
xtapbuf4_7 tap4_7 tb4_7 vdd 0 tapbuf
xwire_tb4_7 tb4_7 0 cparasitic c=8f
xtapbuf4_8 tap4_8 tb4_8 vdd 0 tapbuf
xwire_tb4_8 tb4_8 0 cparasitic c=8f
xtapbuf4_9 tap4_9 tb4_9 vdd 0 tapbuf
xwire_tb4_9 tb4_9 0 cparasitic c=8f
xtapbuf4_10 tap4_10 tb4_10 vdd 0 tapbuf
xwire_tb4_10 tb4_10 0 cparasitic c=8f
xtapbuf4_11 tap4_11 tb4_11 vdd 0 tapbuf
xwire_tb4_11 tb4_11 0 cparasitic c=8f
xtapbuf4_12 tap4_12 tb4_12 vdd 0 tapbuf
xwire_tb4_12 tb4_12 0 cparasitic c=8f
xtapbuf4_13 tap4_13 tb4_13 vdd 0 tapbuf
xwire_tb4_13 tb4_13 0 cparasitic c=8f
xtapbuf4_14 tap4_14 tb4_14 vdd 0 tapbuf
xwire_tb4_14 tb4_14 0 cparasitic c=8f
xtapbuf4_15 tap4_15 tb4_15 vdd 0 tapbuf
xwire_tb4_15 tb4_15 0 cparasitic c=8f
xtapbuf4_16 tap4_16 tb4_16 vdd 0 tapbuf
xwire_tb4_16 tb4_16 0 cparasitic c=8f

* band 5
vref5 ref5 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rref5 ref5 ext_clk5 50
xrx5 ext_clk5 rx_clk5 vdd 0 rx
xwire_rx5 rx_clk5 0 cparasitic c=30f
xline5 rx_clk5 tap5_1 tap5_2 tap5_3 tap5_4 tap5_5 tap5_6 tap5_7 tap5_8 tap5_9 tap5_10 tap5_11 tap5_12 tap5_13 tap5_14 tap5_15 tap5_16
+ vdd 0 vdd vdd 0 dline
xtapbuf5_1 tap5_1 tb5_1 vdd 0 tapbuf
xwire_tb5_1 tb5_1 0 cparasitic c=8f
xtapbuf5_2 tap5_2 tb5_2 vdd 0 tapbuf
xwire_tb5_2 tb5_2 0 cparasitic c=8f
xtapbuf5_3 tap5_3 tb5_3 vdd 0 tapbuf
xwire_tb5_3 tb5_3 0 cparasitic c=8f
xtapbuf5_4 tap5_4 tb5_4 vdd 0 tapbuf
xwire_tb5_4 tb5_4 0 cparasitic c=8f
xtapbuf5_5 tap5_5 tb5_5 vdd 0 tapbuf
xwire_tb5_5 tb5_5 0 cparasitic c=8f
xtapbuf5_6 tap5_6 tb5_6 vdd 0 tapbuf
xwire_tb5_6 tb5_6 0 cparasitic c=8f
xtapbuf5_7 tap5_7 tb5_7 vdd 0 tapbuf
xwire_tb5_7 tb5_7 0 cparasitic c=8f
xtapbuf5_8 tap5_8 tb5_8 vdd 0 tapbuf
xwire_tb5_8 tb5_8 0 cparasitic c=8f
xtapbuf5_9 tap5_9 tb5_9 vdd 0 tapbuf
xwire_tb5_9 tb5_9 0 cparasitic c=8f
xtapbuf5_10 tap5_10 tb5_10 vdd 0 tapbuf
xwire_tb5_10 tb5_10 0 cparasitic c=8f
xtapbuf5_11 tap5_11 tb5_11 vdd 0 tapbuf
xwire_tb5_11 tb5_11 0 cparasitic c=8f
xtapbuf5_12 tap5_12 tb5_12 vdd 0 tapbuf
xwire_tb5_12 tb5_12 0 cparasitic c=8f
xtapbuf5_13 tap5_13 tb5_13 vdd 0 tapbuf
xwire_tb5_13 tb5_13 0 cparasitic c=8f
xtapbuf5_14 tap5_14 tb5_14 vdd 0 tapbuf
xwire_tb5_14 tb5_14 0 cparasitic c=8f
xtapbuf5_15 tap5_15 tb5_15 vdd 0 tapbuf
xwire_tb5_15 tb5_15 0 cparasitic c=8f
xtapbuf5_16 tap5_16 tb5_16 vdd 0 tapbuf
xwire_tb5_16 tb5_16 0 cparasitic c=8f

* band 6
vref6 ref6 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rref6 ref6 ext_clk6 50
xrx6 ext_clk6 rx_clk6 vdd 0 rx
xwire_rx6 rx_clk6 0 cparasitic c=30f
xline6 rx_clk6 tap6_1 tap6_2 tap6_3 tap6_4 tap6_5 tap6_6 tap6_7 tap6_8 tap6_9 tap6_10 tap6_11 tap6_12 tap6_13 tap6_14 tap6_15 tap6_16
+ 0 vdd vdd vdd 0 dline
xtapbuf6_1 tap6_1 tb6_1 vdd 0 tapbuf
xwire_tb6_1 tb6_1 0 cparasitic c=8f
xtapbuf6_2 tap6_2 tb6_2 vdd 0 tapbuf
xwire_tb6_2 tb6_2 0 cparasitic c=8f
xtapbuf6_3 tap6_3 tb6_3 vdd 0 tapbuf
xwire_tb6_3 tb6_3 0 cparasitic c=8f
xtapbuf6_4 tap6_4 tb6_4 vdd 0 tapbuf
xwire_tb6_4 tb6_4 0 cparasitic c=8f
xtapbuf6_5 tap6_5 tb6_5 vdd 0 tapbuf
xwire_tb6_5 tb6_5 0 cparasitic c=8f
xtapbuf6_6 tap6_6 tb6_6 vdd 0 tapbuf
xwire_tb6_6 tb6_6 0 cparasitic c=8f
xtapbuf6_7 tap6_7 tb6_7 vdd 0 tapbuf
xwire_tb6_7 tb6_7 0 cparasitic c=8f
xtapbuf6_8 tap6_8 tb6_8 vdd 0 tapbuf
xwire_tb6_8 tb6_8 0 cparasitic c=8f
xtapbuf6_9 tap6_9 tb6_9 vdd 0 tapbuf
xwire_tb6_9 tb6_9 0 cparasitic c=8f
xtapbuf6_10 tap6_10 tb6_10 vdd 0 tapbuf
xwire_tb6_10 tb6_10 0 cparasitic c=8f
xtapbuf6_11 tap6_11 tb6_11 vdd 0 tapbuf
xwire_tb6_11 tb6_11 0 cparasitic c=8f
xtapbuf6_12 tap6_12 tb6_12 vdd 0 tapbuf
xwire_tb6_12 tb6_12 0 cparasitic c=8f
xtapbuf6_13 tap6_13 tb6_13 vdd 0 tapbuf
xwire_tb6_13 tb6_13 0 cparasitic c=8f
xtapbuf6_14 tap6_14 tb6_14 vdd 0 tapbuf
xwire_tb6_14 tb6_14 0 cparasitic c=8f
xtapbuf6_15 tap6_15 tb6_15 vdd 0 tapbuf
xwire_tb6_15 tb6_15 0 cparasitic c=8f
xtapbuf6_16 tap6_16 tb6_16 vdd 0 tapbuf
xwire_tb6_16 tb6_16 0 cparasitic c=8f

* band 7
vref7 ref7 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rref7 ref7 ext_clk7 50
xrx7 ext_clk7 rx_clk7 vdd 0 rx
xwire_rx7 rx_clk7 0 cparasitic c=30f
xline7 rx_clk7 tap7_1 tap7_2 tap7_3 tap7_4 tap7_5 tap7_6 tap7_7 tap7_8 tap7_9 tap7_10 tap7_11 tap7_12 tap7_13 tap7_14 tap7_15 tap7_16
+ vdd vdd vdd vdd 0 dline
xtapbuf7_1 tap7_1 tb7_1 vdd 0 tapbuf
xwire_tb7_1 tb7_1 0 cparasitic c=8f
xtapbuf7_2 tap7_2 tb7_2 vdd 0 tapbuf
xwire_tb7_2 tb7_2 0 cparasitic c=8f
xtapbuf7_3 tap7_3 tb7_3 vdd 0 tapbuf
xwire_tb7_3 tb7_3 0 cparasitic c=8f
xtapbuf7_4 tap7_4 tb7_4 vdd 0 tapbuf
xwire_tb7_4 tb7_4 0 cparasitic c=8f
xtapbuf7_5 tap7_5 tb7_5 vdd 0 tapbuf
xwire_tb7_5 tb7_5 0 cparasitic c=8f
xtapbuf7_6 tap7_6 tb7_6 vdd 0 tapbuf
xwire_tb7_6 tb7_6 0 cparasitic c=8f
xtapbuf7_7 tap7_7 tb7_7 vdd 0 tapbuf
xwire_tb7_7 tb7_7 0 cparasitic c=8f
xtapbuf7_8 tap7_8 tb7_8 vdd 0 tapbuf
xwire_tb7_8 tb7_8 0 cparasitic c=8f
xtapbuf7_9 tap7_9 tb7_9 vdd 0 tapbuf
xwire_tb7_9 tb7_9 0 cparasitic c=8f
xtapbuf7_10 tap7_10 tb7_10 vdd 0 tapbuf
xwire_tb7_10 tb7_10 0 cparasitic c=8f
xtapbuf7_11 tap7_11 tb7_11 vdd 0 tapbuf
xwire_tb7_11 tb7_11 0 cparasitic c=8f
xtapbuf7_12 tap7_12 tb7_12 vdd 0 tapbuf
xwire_tb7_12 tb7_12 0 cparasitic c=8f
xtapbuf7_13 tap7_13 tb7_13 vdd 0 tapbuf
xwire_tb7_13 tb7_13 0 cparasitic c=8f
xtapbuf7_14 tap7_14 tb7_14 vdd 0 tapbuf
xwire_tb7_14 tb7_14 0 cparasitic c=8f
xtapbuf7_15 tap7_15 tb7_15 vdd 0 tapbuf
xwire_tb7_15 tb7_15 0 cparasitic c=8f
xtapbuf7_16 tap7_16 tb7_16 vdd 0 tapbuf
xwire_tb7_16 tb7_16 0 cparasitic c=8f

.option klu method=trap
.tran 2p 17086p 0 10p

* RX_CLK to each tap, s
.meas tran b0_tap01 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_1) val={vdd/2} rise=4
.meas tran b0_tap02 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_2) val={vdd/2} rise=4
.meas tran b0_tap03 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_3) val={vdd/2} rise=4
.meas tran b0_tap04 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_4) val={vdd/2} rise=4
.meas tran b0_tap05 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_5) val={vdd/2} rise=4
.meas tran b0_tap06 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_6) val={vdd/2} rise=4
.meas tran b0_tap07 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_7) val={vdd/2} rise=4
.meas tran b0_tap08 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_8) val={vdd/2} rise=4
.meas tran b0_tap09 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_9) val={vdd/2} rise=4
.meas tran b0_tap10 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_10) val={vdd/2} rise=4
.meas tran b0_tap11 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_11) val={vdd/2} rise=4
.meas tran b0_tap12 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_12) val={vdd/2} rise=4
.meas tran b0_tap13 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_13) val={vdd/2} rise=4
.meas tran b0_tap14 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_14) val={vdd/2} rise=4
.meas tran b0_tap15 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_15) val={vdd/2} rise=4
.meas tran b0_tap16 trig v(rx_clk0) val={vdd/2} rise=4 targ v(tap0_16) val={vdd/2} rise=4
.meas tran b1_tap01 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_1) val={vdd/2} rise=4
.meas tran b1_tap02 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_2) val={vdd/2} rise=4
.meas tran b1_tap03 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_3) val={vdd/2} rise=4
.meas tran b1_tap04 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_4) val={vdd/2} rise=4
.meas tran b1_tap05 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_5) val={vdd/2} rise=4
.meas tran b1_tap06 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_6) val={vdd/2} rise=4
.meas tran b1_tap07 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_7) val={vdd/2} rise=4
.meas tran b1_tap08 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_8) val={vdd/2} rise=4
.meas tran b1_tap09 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_9) val={vdd/2} rise=4
.meas tran b1_tap10 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_10) val={vdd/2} rise=4
.meas tran b1_tap11 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_11) val={vdd/2} rise=4
.meas tran b1_tap12 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_12) val={vdd/2} rise=4
.meas tran b1_tap13 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_13) val={vdd/2} rise=4
.meas tran b1_tap14 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_14) val={vdd/2} rise=4
.meas tran b1_tap15 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_15) val={vdd/2} rise=4
.meas tran b1_tap16 trig v(rx_clk1) val={vdd/2} rise=4 targ v(tap1_16) val={vdd/2} rise=4
.meas tran b2_tap01 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_1) val={vdd/2} rise=4
.meas tran b2_tap02 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_2) val={vdd/2} rise=4
.meas tran b2_tap03 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_3) val={vdd/2} rise=4
.meas tran b2_tap04 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_4) val={vdd/2} rise=4
.meas tran b2_tap05 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_5) val={vdd/2} rise=4
.meas tran b2_tap06 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_6) val={vdd/2} rise=4
.meas tran b2_tap07 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_7) val={vdd/2} rise=4
.meas tran b2_tap08 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_8) val={vdd/2} rise=4
.meas tran b2_tap09 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_9) val={vdd/2} rise=4
.meas tran b2_tap10 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_10) val={vdd/2} rise=4
.meas tran b2_tap11 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_11) val={vdd/2} rise=4
.meas tran b2_tap12 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_12) val={vdd/2} rise=4
.meas tran b2_tap13 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_13) val={vdd/2} rise=4
.meas tran b2_tap14 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_14) val={vdd/2} rise=4
.meas tran b2_tap15 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_15) val={vdd/2} rise=4
.meas tran b2_tap16 trig v(rx_clk2) val={vdd/2} rise=4 targ v(tap2_16) val={vdd/2} rise=4
.meas tran b3_tap01 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_1) val={vdd/2} rise=4
.meas tran b3_tap02 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_2) val={vdd/2} rise=4
.meas tran b3_tap03 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_3) val={vdd/2} rise=4
.meas tran b3_tap04 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_4) val={vdd/2} rise=4
.meas tran b3_tap05 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_5) val={vdd/2} rise=4
.meas tran b3_tap06 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_6) val={vdd/2} rise=4
.meas tran b3_tap07 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_7) val={vdd/2} rise=4
.meas tran b3_tap08 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_8) val={vdd/2} rise=4
.meas tran b3_tap09 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_9) val={vdd/2} rise=4
.meas tran b3_tap10 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_10) val={vdd/2} rise=4
.meas tran b3_tap11 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_11) val={vdd/2} rise=4
.meas tran b3_tap12 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_12) val={vdd/2} rise=4
.meas tran b3_tap13 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_13) val={vdd/2} rise=4
.meas tran b3_tap14 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_14) val={vdd/2} rise=4
.meas tran b3_tap15 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_15) val={vdd/2} rise=4
.meas tran b3_tap16 trig v(rx_clk3) val={vdd/2} rise=4 targ v(tap3_16) val={vdd/2} rise=4
.meas tran b4_tap01 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_1) val={vdd/2} rise=4
.meas tran b4_tap02 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_2) val={vdd/2} rise=4
.meas tran b4_tap03 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_3) val={vdd/2} rise=4
.meas tran b4_tap04 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_4) val={vdd/2} rise=4
.meas tran b4_tap05 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_5) val={vdd/2} rise=4
.meas tran b4_tap06 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_6) val={vdd/2} rise=4
.meas tran b4_tap07 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_7) val={vdd/2} rise=4
.meas tran b4_tap08 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_8) val={vdd/2} rise=4
.meas tran b4_tap09 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_9) val={vdd/2} rise=4
.meas tran b4_tap10 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_10) val={vdd/2} rise=4
.meas tran b4_tap11 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_11) val={vdd/2} rise=4
.meas tran b4_tap12 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_12) val={vdd/2} rise=4
.meas tran b4_tap13 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_13) val={vdd/2} rise=4
.meas tran b4_tap14 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_14) val={vdd/2} rise=4
.meas tran b4_tap15 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_15) val={vdd/2} rise=4
.meas tran b4_tap16 trig v(rx_clk4) val={vdd/2} rise=4 targ v(tap4_16) val={vdd/2} rise=4
.meas tran b5_tap01 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_1) val={vdd/2} rise=4
.meas tran b5_tap02 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_2) val={vdd/2} rise=4
.meas tran b5_tap03 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_3) val={vdd/2} rise=4
.meas tran b5_tap04 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_4) val={vdd/2} rise=4
.meas tran b5_tap05 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_5) val={vdd/2} rise=4
.meas tran b5_tap06 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_6) val={vdd/2} rise=4
.meas tran b5_tap07 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_7) val={vdd/2} rise=4
.meas tran b5_tap08 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_8) val={vdd/2} rise=4
.meas tran b5_tap09 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_9) val={vdd/2} rise=4
.meas tran b5_tap10 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_10) val={vdd/2} rise=4
.meas tran b5_tap11 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_11) val={vdd/2} rise=4
.meas tran b5_tap12 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_12) val={vdd/2} rise=4
.meas tran b5_tap13 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_13) val={vdd/2} rise=4
.meas tran b5_tap14 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_14) val={vdd/2} rise=4
.meas tran b5_tap15 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_15) val={vdd/2} rise=4
.meas tran b5_tap16 trig v(rx_clk5) val={vdd/2} rise=4 targ v(tap5_16) val={vdd/2} rise=4
.meas tran b6_tap01 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_1) val={vdd/2} rise=4
.meas tran b6_tap02 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_2) val={vdd/2} rise=4
.meas tran b6_tap03 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_3) val={vdd/2} rise=4
.meas tran b6_tap04 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_4) val={vdd/2} rise=4
.meas tran b6_tap05 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_5) val={vdd/2} rise=4
.meas tran b6_tap06 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_6) val={vdd/2} rise=4
.meas tran b6_tap07 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_7) val={vdd/2} rise=4
.meas tran b6_tap08 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_8) val={vdd/2} rise=4
.meas tran b6_tap09 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_9) val={vdd/2} rise=4
.meas tran b6_tap10 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_10) val={vdd/2} rise=4
.meas tran b6_tap11 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_11) val={vdd/2} rise=4
.meas tran b6_tap12 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_12) val={vdd/2} rise=4
.meas tran b6_tap13 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_13) val={vdd/2} rise=4
.meas tran b6_tap14 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_14) val={vdd/2} rise=4
.meas tran b6_tap15 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_15) val={vdd/2} rise=4
.meas tran b6_tap16 trig v(rx_clk6) val={vdd/2} rise=4 targ v(tap6_16) val={vdd/2} rise=4
.meas tran b7_tap01 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_1) val={vdd/2} rise=4
.meas tran b7_tap02 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_2) val={vdd/2} rise=4
.meas tran b7_tap03 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_3) val={vdd/2} rise=4
.meas tran b7_tap04 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_4) val={vdd/2} rise=4
.meas tran b7_tap05 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_5) val={vdd/2} rise=4
.meas tran b7_tap06 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_6) val={vdd/2} rise=4
.meas tran b7_tap07 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_7) val={vdd/2} rise=4
.meas tran b7_tap08 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_8) val={vdd/2} rise=4
.meas tran b7_tap09 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_9) val={vdd/2} rise=4
.meas tran b7_tap10 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_10) val={vdd/2} rise=4
.meas tran b7_tap11 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_11) val={vdd/2} rise=4
.meas tran b7_tap12 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_12) val={vdd/2} rise=4
.meas tran b7_tap13 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_13) val={vdd/2} rise=4
.meas tran b7_tap14 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_14) val={vdd/2} rise=4
.meas tran b7_tap15 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_15) val={vdd/2} rise=4
.meas tran b7_tap16 trig v(rx_clk7) val={vdd/2} rise=4 targ v(tap7_16) val={vdd/2} rise=4
.end
