* fine cell and DAC: MUXOUT to CLK360 delay of both edges and VFINE at all 32 codes, 533 MHz
* Written by benches/blocks/fine_table.py; change that script and run it again rather than this deck.

vsupply vdd 0 {vdd}
vdac_meter vdd vdd_dac 0

* tap edge from a 50 ohm source with 150 ps edges, through a tap buffer and its wire
vclk clk_source 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rclk clk_source tap 50
xtapbuf tap tb vdd 0 tapbuf
xwire_tb tb 0 cparasitic c=8f
xidle vdd idle vdd 0 tapbuf

* multiplexer on input 1 (leaf enable K0, group enable G0), enables from kit buffers
vk_high k_high 0 {vdd}
vk_low k_low 0 0
xk0_buffer k0 k_high vdd 0 sg13g2_buf_1
xg0_buffer g0 k_high vdd 0 sg13g2_buf_1
xk_low_buffer k_off k_low vdd 0 sg13g2_buf_1
xmux tb idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ k0 k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off
+ g0 k_off k_off k_off muxout vdd 0 mux16
xwire_muxout muxout 0 cparasitic c=2f

* fine cell and DAC, code bits from kit buffers as retime's registers drive them
xfine muxout vfine clk360 vdd 0 fine
xdac f0 f1 f2 f3 f4 vfine vdd_dac 0 dac
xwire_vfine vfine 0 cparasitic c=6f
vf0 f0_source 0 pulse(0 {vdd} 16241.28p 40p 40p 3712.35p 7504.69p)
xf0_buffer f0 f0_source vdd 0 sg13g2_buf_1
xwire_f0 f0 0 cparasitic c=6f
vf1 f1_source 0 pulse(0 {vdd} 19993.62p 40p 40p 7464.69p 15009.38p)
xf1_buffer f1 f1_source vdd 0 sg13g2_buf_1
xwire_f1 f1 0 cparasitic c=6f
vf2 f2_source 0 pulse(0 {vdd} 27498.31p 40p 40p 14969.38p 30018.76p)
xf2_buffer f2 f2_source vdd 0 sg13g2_buf_1
xwire_f2 f2 0 cparasitic c=6f
vf3 f3_source 0 pulse(0 {vdd} 42507.69p 40p 40p 29978.76p 60037.52p)
xf3_buffer f3 f3_source vdd 0 sg13g2_buf_1
xwire_f3 f3 0 cparasitic c=6f
vf4 f4_source 0 pulse(0 {vdd} 72526.45p 40p 40p 59997.52p 120075.05p)
xf4_buffer f4 f4_source vdd 0 sg13g2_buf_1
xwire_f4 f4 0 cparasitic c=6f

* CLK360 loads: detector, retime, monitor XOR and the wire to them
xwire_clk360 clk360 0 cparasitic c=20f
xbbpd tap clk360 early vdd 0 bbpd
xmonxor tap clk360 mon_en mon_pulse vdd 0 mon_xor
vmon_en mon_en 0 0
xretime apply fn fn fn fn fn fn fn fn fn clk360 muxout rf0 rf1 rf2 rf3 rf4
+ rk0 rk1 rk2 rk3 rk4 rk5 rk6 rk7 rk8 rk9 rk10 rk11 rk12 rk13 rk14 rk15 rg0 rg1 rg2 rg3 vdd 0 retime
vapply apply 0 0
vfn fn 0 0

.tran 2p 133408p 0 10p

* delays, taken on the last rising MUXOUT edge of each code and the falling edge before it
.meas tran rise_c00 trig v(muxout) val={vdd/2} rise=1 td=15115.6p targ v(clk360) val={vdd/2} rise=1 
+ td=15115.6p
.meas tran fall_c00 trig v(muxout) val={vdd/2} fall=1 td=14177.5p targ v(clk360) val={vdd/2} fall=1 
+ td=14177.5p
.meas tran rise_c01 trig v(muxout) val={vdd/2} rise=1 td=18867.9p targ v(clk360) val={vdd/2} rise=1 
+ td=18867.9p
.meas tran fall_c01 trig v(muxout) val={vdd/2} fall=1 td=17929.8p targ v(clk360) val={vdd/2} fall=1 
+ td=17929.8p
.meas tran rise_c02 trig v(muxout) val={vdd/2} rise=1 td=22620.3p targ v(clk360) val={vdd/2} rise=1 
+ td=22620.3p
.meas tran fall_c02 trig v(muxout) val={vdd/2} fall=1 td=21682.2p targ v(clk360) val={vdd/2} fall=1 
+ td=21682.2p
.meas tran rise_c03 trig v(muxout) val={vdd/2} rise=1 td=26372.6p targ v(clk360) val={vdd/2} rise=1 
+ td=26372.6p
.meas tran fall_c03 trig v(muxout) val={vdd/2} fall=1 td=25434.5p targ v(clk360) val={vdd/2} fall=1 
+ td=25434.5p
.meas tran rise_c04 trig v(muxout) val={vdd/2} rise=1 td=30125.0p targ v(clk360) val={vdd/2} rise=1 
+ td=30125.0p
.meas tran fall_c04 trig v(muxout) val={vdd/2} fall=1 td=29186.9p targ v(clk360) val={vdd/2} fall=1 
+ td=29186.9p
.meas tran rise_c05 trig v(muxout) val={vdd/2} rise=1 td=33877.3p targ v(clk360) val={vdd/2} rise=1 
+ td=33877.3p
.meas tran fall_c05 trig v(muxout) val={vdd/2} fall=1 td=32939.2p targ v(clk360) val={vdd/2} fall=1 
+ td=32939.2p
.meas tran rise_c06 trig v(muxout) val={vdd/2} rise=1 td=37629.6p targ v(clk360) val={vdd/2} rise=1 
+ td=37629.6p
.meas tran fall_c06 trig v(muxout) val={vdd/2} fall=1 td=36691.6p targ v(clk360) val={vdd/2} fall=1 
+ td=36691.6p
.meas tran rise_c07 trig v(muxout) val={vdd/2} rise=1 td=41382.0p targ v(clk360) val={vdd/2} rise=1 
+ td=41382.0p
.meas tran fall_c07 trig v(muxout) val={vdd/2} fall=1 td=40443.9p targ v(clk360) val={vdd/2} fall=1 
+ td=40443.9p
.meas tran rise_c08 trig v(muxout) val={vdd/2} rise=1 td=45134.3p targ v(clk360) val={vdd/2} rise=1 
+ td=45134.3p
.meas tran fall_c08 trig v(muxout) val={vdd/2} fall=1 td=44196.2p targ v(clk360) val={vdd/2} fall=1 
+ td=44196.2p
.meas tran rise_c09 trig v(muxout) val={vdd/2} rise=1 td=48886.7p targ v(clk360) val={vdd/2} rise=1 
+ td=48886.7p
.meas tran fall_c09 trig v(muxout) val={vdd/2} fall=1 td=47948.6p targ v(clk360) val={vdd/2} fall=1 
+ td=47948.6p
.meas tran rise_c10 trig v(muxout) val={vdd/2} rise=1 td=52639.0p targ v(clk360) val={vdd/2} rise=1 
+ td=52639.0p
.meas tran fall_c10 trig v(muxout) val={vdd/2} fall=1 td=51700.9p targ v(clk360) val={vdd/2} fall=1 
+ td=51700.9p
.meas tran rise_c11 trig v(muxout) val={vdd/2} rise=1 td=56391.4p targ v(clk360) val={vdd/2} rise=1 
+ td=56391.4p
.meas tran fall_c11 trig v(muxout) val={vdd/2} fall=1 td=55453.3p targ v(clk360) val={vdd/2} fall=1 
+ td=55453.3p
.meas tran rise_c12 trig v(muxout) val={vdd/2} rise=1 td=60143.7p targ v(clk360) val={vdd/2} rise=1 
+ td=60143.7p
.meas tran fall_c12 trig v(muxout) val={vdd/2} fall=1 td=59205.6p targ v(clk360) val={vdd/2} fall=1 
+ td=59205.6p
.meas tran rise_c13 trig v(muxout) val={vdd/2} rise=1 td=63896.1p targ v(clk360) val={vdd/2} rise=1 
+ td=63896.1p
.meas tran fall_c13 trig v(muxout) val={vdd/2} fall=1 td=62958.0p targ v(clk360) val={vdd/2} fall=1 
+ td=62958.0p
.meas tran rise_c14 trig v(muxout) val={vdd/2} rise=1 td=67648.4p targ v(clk360) val={vdd/2} rise=1 
+ td=67648.4p
.meas tran fall_c14 trig v(muxout) val={vdd/2} fall=1 td=66710.3p targ v(clk360) val={vdd/2} fall=1 
+ td=66710.3p
.meas tran rise_c15 trig v(muxout) val={vdd/2} rise=1 td=71400.8p targ v(clk360) val={vdd/2} rise=1 
+ td=71400.8p
.meas tran fall_c15 trig v(muxout) val={vdd/2} fall=1 td=70462.7p targ v(clk360) val={vdd/2} fall=1 
+ td=70462.7p
.meas tran rise_c16 trig v(muxout) val={vdd/2} rise=1 td=75153.1p targ v(clk360) val={vdd/2} rise=1 
+ td=75153.1p
.meas tran fall_c16 trig v(muxout) val={vdd/2} fall=1 td=74215.0p targ v(clk360) val={vdd/2} fall=1 
+ td=74215.0p
.meas tran rise_c17 trig v(muxout) val={vdd/2} rise=1 td=78905.4p targ v(clk360) val={vdd/2} rise=1 
+ td=78905.4p
.meas tran fall_c17 trig v(muxout) val={vdd/2} fall=1 td=77967.4p targ v(clk360) val={vdd/2} fall=1 
+ td=77967.4p
.meas tran rise_c18 trig v(muxout) val={vdd/2} rise=1 td=82657.8p targ v(clk360) val={vdd/2} rise=1 
+ td=82657.8p
.meas tran fall_c18 trig v(muxout) val={vdd/2} fall=1 td=81719.7p targ v(clk360) val={vdd/2} fall=1 
+ td=81719.7p
.meas tran rise_c19 trig v(muxout) val={vdd/2} rise=1 td=86410.1p targ v(clk360) val={vdd/2} rise=1 
+ td=86410.1p
.meas tran fall_c19 trig v(muxout) val={vdd/2} fall=1 td=85472.0p targ v(clk360) val={vdd/2} fall=1 
+ td=85472.0p
.meas tran rise_c20 trig v(muxout) val={vdd/2} rise=1 td=90162.5p targ v(clk360) val={vdd/2} rise=1 
+ td=90162.5p
.meas tran fall_c20 trig v(muxout) val={vdd/2} fall=1 td=89224.4p targ v(clk360) val={vdd/2} fall=1 
+ td=89224.4p
.meas tran rise_c21 trig v(muxout) val={vdd/2} rise=1 td=93914.8p targ v(clk360) val={vdd/2} rise=1 
+ td=93914.8p
.meas tran fall_c21 trig v(muxout) val={vdd/2} fall=1 td=92976.7p targ v(clk360) val={vdd/2} fall=1 
+ td=92976.7p
.meas tran rise_c22 trig v(muxout) val={vdd/2} rise=1 td=97667.2p targ v(clk360) val={vdd/2} rise=1 
+ td=97667.2p
.meas tran fall_c22 trig v(muxout) val={vdd/2} fall=1 td=96729.1p targ v(clk360) val={vdd/2} fall=1 
+ td=96729.1p
.meas tran rise_c23 trig v(muxout) val={vdd/2} rise=1 td=101419.5p targ v(clk360) val={vdd/2} 
+ rise=1 td=101419.5p
.meas tran fall_c23 trig v(muxout) val={vdd/2} fall=1 td=100481.4p targ v(clk360) val={vdd/2} 
+ fall=1 td=100481.4p
.meas tran rise_c24 trig v(muxout) val={vdd/2} rise=1 td=105171.9p targ v(clk360) val={vdd/2} 
+ rise=1 td=105171.9p
.meas tran fall_c24 trig v(muxout) val={vdd/2} fall=1 td=104233.8p targ v(clk360) val={vdd/2} 
+ fall=1 td=104233.8p
.meas tran rise_c25 trig v(muxout) val={vdd/2} rise=1 td=108924.2p targ v(clk360) val={vdd/2} 
+ rise=1 td=108924.2p
.meas tran fall_c25 trig v(muxout) val={vdd/2} fall=1 td=107986.1p targ v(clk360) val={vdd/2} 
+ fall=1 td=107986.1p
.meas tran rise_c26 trig v(muxout) val={vdd/2} rise=1 td=112676.5p targ v(clk360) val={vdd/2} 
+ rise=1 td=112676.5p
.meas tran fall_c26 trig v(muxout) val={vdd/2} fall=1 td=111738.5p targ v(clk360) val={vdd/2} 
+ fall=1 td=111738.5p
.meas tran rise_c27 trig v(muxout) val={vdd/2} rise=1 td=116428.9p targ v(clk360) val={vdd/2} 
+ rise=1 td=116428.9p
.meas tran fall_c27 trig v(muxout) val={vdd/2} fall=1 td=115490.8p targ v(clk360) val={vdd/2} 
+ fall=1 td=115490.8p
.meas tran rise_c28 trig v(muxout) val={vdd/2} rise=1 td=120181.2p targ v(clk360) val={vdd/2} 
+ rise=1 td=120181.2p
.meas tran fall_c28 trig v(muxout) val={vdd/2} fall=1 td=119243.2p targ v(clk360) val={vdd/2} 
+ fall=1 td=119243.2p
.meas tran rise_c29 trig v(muxout) val={vdd/2} rise=1 td=123933.6p targ v(clk360) val={vdd/2} 
+ rise=1 td=123933.6p
.meas tran fall_c29 trig v(muxout) val={vdd/2} fall=1 td=122995.5p targ v(clk360) val={vdd/2} 
+ fall=1 td=122995.5p
.meas tran rise_c30 trig v(muxout) val={vdd/2} rise=1 td=127685.9p targ v(clk360) val={vdd/2} 
+ rise=1 td=127685.9p
.meas tran fall_c30 trig v(muxout) val={vdd/2} fall=1 td=126747.8p targ v(clk360) val={vdd/2} 
+ fall=1 td=126747.8p
.meas tran rise_c31 trig v(muxout) val={vdd/2} rise=1 td=131438.3p targ v(clk360) val={vdd/2} 
+ rise=1 td=131438.3p
.meas tran fall_c31 trig v(muxout) val={vdd/2} fall=1 td=130500.2p targ v(clk360) val={vdd/2} 
+ fall=1 td=130500.2p

* VFINE, mean over the last whole cycle of each code
.meas tran vfine_c00 avg v(vfine) from=14177.5p to=16053.7p
.meas tran vfine_c01 avg v(vfine) from=17929.8p to=19806.0p
.meas tran vfine_c02 avg v(vfine) from=21682.2p to=23558.3p
.meas tran vfine_c03 avg v(vfine) from=25434.5p to=27310.7p
.meas tran vfine_c04 avg v(vfine) from=29186.9p to=31063.0p
.meas tran vfine_c05 avg v(vfine) from=32939.2p to=34815.4p
.meas tran vfine_c06 avg v(vfine) from=36691.6p to=38567.7p
.meas tran vfine_c07 avg v(vfine) from=40443.9p to=42320.1p
.meas tran vfine_c08 avg v(vfine) from=44196.2p to=46072.4p
.meas tran vfine_c09 avg v(vfine) from=47948.6p to=49824.8p
.meas tran vfine_c10 avg v(vfine) from=51700.9p to=53577.1p
.meas tran vfine_c11 avg v(vfine) from=55453.3p to=57329.5p
.meas tran vfine_c12 avg v(vfine) from=59205.6p to=61081.8p
.meas tran vfine_c13 avg v(vfine) from=62958.0p to=64834.1p
.meas tran vfine_c14 avg v(vfine) from=66710.3p to=68586.5p
.meas tran vfine_c15 avg v(vfine) from=70462.7p to=72338.8p
.meas tran vfine_c16 avg v(vfine) from=74215.0p to=76091.2p
.meas tran vfine_c17 avg v(vfine) from=77967.4p to=79843.5p
.meas tran vfine_c18 avg v(vfine) from=81719.7p to=83595.9p
.meas tran vfine_c19 avg v(vfine) from=85472.0p to=87348.2p
.meas tran vfine_c20 avg v(vfine) from=89224.4p to=91100.6p
.meas tran vfine_c21 avg v(vfine) from=92976.7p to=94852.9p
.meas tran vfine_c22 avg v(vfine) from=96729.1p to=98605.3p
.meas tran vfine_c23 avg v(vfine) from=100481.4p to=102357.6p
.meas tran vfine_c24 avg v(vfine) from=104233.8p to=106109.9p
.meas tran vfine_c25 avg v(vfine) from=107986.1p to=109862.3p
.meas tran vfine_c26 avg v(vfine) from=111738.5p to=113614.6p
.meas tran vfine_c27 avg v(vfine) from=115490.8p to=117367.0p
.meas tran vfine_c28 avg v(vfine) from=119243.2p to=121119.3p
.meas tran vfine_c29 avg v(vfine) from=122995.5p to=124871.7p
.meas tran vfine_c30 avg v(vfine) from=126747.8p to=128624.0p
.meas tran vfine_c31 avg v(vfine) from=130500.2p to=132376.4p

* step table, ps
.meas tran rise_step01 param='(rise_c01-rise_c00)*1e12'
.meas tran rise_step02 param='(rise_c02-rise_c01)*1e12'
.meas tran rise_step03 param='(rise_c03-rise_c02)*1e12'
.meas tran rise_step04 param='(rise_c04-rise_c03)*1e12'
.meas tran rise_step05 param='(rise_c05-rise_c04)*1e12'
.meas tran rise_step06 param='(rise_c06-rise_c05)*1e12'
.meas tran rise_step07 param='(rise_c07-rise_c06)*1e12'
.meas tran rise_step08 param='(rise_c08-rise_c07)*1e12'
.meas tran rise_step09 param='(rise_c09-rise_c08)*1e12'
.meas tran rise_step10 param='(rise_c10-rise_c09)*1e12'
.meas tran rise_step11 param='(rise_c11-rise_c10)*1e12'
.meas tran rise_step12 param='(rise_c12-rise_c11)*1e12'
.meas tran rise_step13 param='(rise_c13-rise_c12)*1e12'
.meas tran rise_step14 param='(rise_c14-rise_c13)*1e12'
.meas tran rise_step15 param='(rise_c15-rise_c14)*1e12'
.meas tran rise_step16 param='(rise_c16-rise_c15)*1e12'
.meas tran rise_step17 param='(rise_c17-rise_c16)*1e12'
.meas tran rise_step18 param='(rise_c18-rise_c17)*1e12'
.meas tran rise_step19 param='(rise_c19-rise_c18)*1e12'
.meas tran rise_step20 param='(rise_c20-rise_c19)*1e12'
.meas tran rise_step21 param='(rise_c21-rise_c20)*1e12'
.meas tran rise_step22 param='(rise_c22-rise_c21)*1e12'
.meas tran rise_step23 param='(rise_c23-rise_c22)*1e12'
.meas tran rise_step24 param='(rise_c24-rise_c23)*1e12'
.meas tran rise_step25 param='(rise_c25-rise_c24)*1e12'
.meas tran rise_step26 param='(rise_c26-rise_c25)*1e12'
.meas tran rise_step27 param='(rise_c27-rise_c26)*1e12'
.meas tran rise_step28 param='(rise_c28-rise_c27)*1e12'
.meas tran rise_step29 param='(rise_c29-rise_c28)*1e12'
.meas tran rise_step30 param='(rise_c30-rise_c29)*1e12'
.meas tran rise_step31 param='(rise_c31-rise_c30)*1e12'
.meas tran fall_step01 param='(fall_c01-fall_c00)*1e12'
.meas tran fall_step02 param='(fall_c02-fall_c01)*1e12'
.meas tran fall_step03 param='(fall_c03-fall_c02)*1e12'
.meas tran fall_step04 param='(fall_c04-fall_c03)*1e12'
.meas tran fall_step05 param='(fall_c05-fall_c04)*1e12'
.meas tran fall_step06 param='(fall_c06-fall_c05)*1e12'
.meas tran fall_step07 param='(fall_c07-fall_c06)*1e12'
.meas tran fall_step08 param='(fall_c08-fall_c07)*1e12'
.meas tran fall_step09 param='(fall_c09-fall_c08)*1e12'
.meas tran fall_step10 param='(fall_c10-fall_c09)*1e12'
.meas tran fall_step11 param='(fall_c11-fall_c10)*1e12'
.meas tran fall_step12 param='(fall_c12-fall_c11)*1e12'
.meas tran fall_step13 param='(fall_c13-fall_c12)*1e12'
.meas tran fall_step14 param='(fall_c14-fall_c13)*1e12'
.meas tran fall_step15 param='(fall_c15-fall_c14)*1e12'
.meas tran fall_step16 param='(fall_c16-fall_c15)*1e12'
.meas tran fall_step17 param='(fall_c17-fall_c16)*1e12'
.meas tran fall_step18 param='(fall_c18-fall_c17)*1e12'
.meas tran fall_step19 param='(fall_c19-fall_c18)*1e12'
.meas tran fall_step20 param='(fall_c20-fall_c19)*1e12'
.meas tran fall_step21 param='(fall_c21-fall_c20)*1e12'
.meas tran fall_step22 param='(fall_c22-fall_c21)*1e12'
.meas tran fall_step23 param='(fall_c23-fall_c22)*1e12'
.meas tran fall_step24 param='(fall_c24-fall_c23)*1e12'
.meas tran fall_step25 param='(fall_c25-fall_c24)*1e12'
.meas tran fall_step26 param='(fall_c26-fall_c25)*1e12'
.meas tran fall_step27 param='(fall_c27-fall_c26)*1e12'
.meas tran fall_step28 param='(fall_c28-fall_c27)*1e12'
.meas tran fall_step29 param='(fall_c29-fall_c28)*1e12'
.meas tran fall_step30 param='(fall_c30-fall_c29)*1e12'
.meas tran fall_step31 param='(fall_c31-fall_c30)*1e12'

* summary, ps
.meas tran rise_range param='(rise_c31-rise_c00)*1e12'
.meas tran rise_step_max param='max(rise_step01,max(rise_step02,max(rise_step03,max(rise_step04,
+ max(rise_step05,max(rise_step06,max(rise_step07,max(rise_step08,max(rise_step09,max(rise_step10,
+ max(rise_step11,max(rise_step12,max(rise_step13,max(rise_step14,max(rise_step15,max(rise_step16,
+ max(rise_step17,max(rise_step18,max(rise_step19,max(rise_step20,max(rise_step21,max(rise_step22,
+ max(rise_step23,max(rise_step24,max(rise_step25,max(rise_step26,max(rise_step27,max(rise_step28,
+ max(rise_step29,max(rise_step30,rise_step31))))))))))))))))))))))))))))))'
.meas tran rise_step_min param='min(rise_step01,min(rise_step02,min(rise_step03,min(rise_step04,
+ min(rise_step05,min(rise_step06,min(rise_step07,min(rise_step08,min(rise_step09,min(rise_step10,
+ min(rise_step11,min(rise_step12,min(rise_step13,min(rise_step14,min(rise_step15,min(rise_step16,
+ min(rise_step17,min(rise_step18,min(rise_step19,min(rise_step20,min(rise_step21,min(rise_step22,
+ min(rise_step23,min(rise_step24,min(rise_step25,min(rise_step26,min(rise_step27,min(rise_step28,
+ min(rise_step29,min(rise_step30,rise_step31))))))))))))))))))))))))))))))'
.meas tran fall_range param='(fall_c31-fall_c00)*1e12'
.meas tran fall_step_max param='max(fall_step01,max(fall_step02,max(fall_step03,max(fall_step04,
+ max(fall_step05,max(fall_step06,max(fall_step07,max(fall_step08,max(fall_step09,max(fall_step10,
+ max(fall_step11,max(fall_step12,max(fall_step13,max(fall_step14,max(fall_step15,max(fall_step16,
+ max(fall_step17,max(fall_step18,max(fall_step19,max(fall_step20,max(fall_step21,max(fall_step22,
+ max(fall_step23,max(fall_step24,max(fall_step25,max(fall_step26,max(fall_step27,max(fall_step28,
+ max(fall_step29,max(fall_step30,fall_step31))))))))))))))))))))))))))))))'
.meas tran fall_step_min param='min(fall_step01,min(fall_step02,min(fall_step03,min(fall_step04,
+ min(fall_step05,min(fall_step06,min(fall_step07,min(fall_step08,min(fall_step09,min(fall_step10,
+ min(fall_step11,min(fall_step12,min(fall_step13,min(fall_step14,min(fall_step15,min(fall_step16,
+ min(fall_step17,min(fall_step18,min(fall_step19,min(fall_step20,min(fall_step21,min(fall_step22,
+ min(fall_step23,min(fall_step24,min(fall_step25,min(fall_step26,min(fall_step27,min(fall_step28,
+ min(fall_step29,min(fall_step30,fall_step31))))))))))))))))))))))))))))))'
.meas tran rise_fall_max param='max(abs(rise_c00-fall_c00),max(abs(rise_c01-fall_c01),
+ max(abs(rise_c02-fall_c02),max(abs(rise_c03-fall_c03),max(abs(rise_c04-fall_c04),
+ max(abs(rise_c05-fall_c05),max(abs(rise_c06-fall_c06),max(abs(rise_c07-fall_c07),
+ max(abs(rise_c08-fall_c08),max(abs(rise_c09-fall_c09),max(abs(rise_c10-fall_c10),
+ max(abs(rise_c11-fall_c11),max(abs(rise_c12-fall_c12),max(abs(rise_c13-fall_c13),
+ max(abs(rise_c14-fall_c14),max(abs(rise_c15-fall_c15),max(abs(rise_c16-fall_c16),
+ max(abs(rise_c17-fall_c17),max(abs(rise_c18-fall_c18),max(abs(rise_c19-fall_c19),
+ max(abs(rise_c20-fall_c20),max(abs(rise_c21-fall_c21),max(abs(rise_c22-fall_c22),
+ max(abs(rise_c23-fall_c23),max(abs(rise_c24-fall_c24),max(abs(rise_c25-fall_c25),
+ max(abs(rise_c26-fall_c26),max(abs(rise_c27-fall_c27),max(abs(rise_c28-fall_c28),
+ max(abs(rise_c29-fall_c29),max(abs(rise_c30-fall_c30),
+ abs(rise_c31-fall_c31))))))))))))))))))))))))))))))))*1e12'
.meas tran rise_fall_spread param='(max((rise_c00-fall_c00),max((rise_c01-fall_c01),
+ max((rise_c02-fall_c02),max((rise_c03-fall_c03),max((rise_c04-fall_c04),max((rise_c05-fall_c05),
+ max((rise_c06-fall_c06),max((rise_c07-fall_c07),max((rise_c08-fall_c08),max((rise_c09-fall_c09),
+ max((rise_c10-fall_c10),max((rise_c11-fall_c11),max((rise_c12-fall_c12),max((rise_c13-fall_c13),
+ max((rise_c14-fall_c14),max((rise_c15-fall_c15),max((rise_c16-fall_c16),max((rise_c17-fall_c17),
+ max((rise_c18-fall_c18),max((rise_c19-fall_c19),max((rise_c20-fall_c20),max((rise_c21-fall_c21),
+ max((rise_c22-fall_c22),max((rise_c23-fall_c23),max((rise_c24-fall_c24),max((rise_c25-fall_c25),
+ max((rise_c26-fall_c26),max((rise_c27-fall_c27),max((rise_c28-fall_c28),max((rise_c29-fall_c29),
+ max((rise_c30-fall_c30),
+ (rise_c31-fall_c31))))))))))))))))))))))))))))))))-min((rise_c00-fall_c00),
+ min((rise_c01-fall_c01),min((rise_c02-fall_c02),min((rise_c03-fall_c03),min((rise_c04-fall_c04),
+ min((rise_c05-fall_c05),min((rise_c06-fall_c06),min((rise_c07-fall_c07),min((rise_c08-fall_c08),
+ min((rise_c09-fall_c09),min((rise_c10-fall_c10),min((rise_c11-fall_c11),min((rise_c12-fall_c12),
+ min((rise_c13-fall_c13),min((rise_c14-fall_c14),min((rise_c15-fall_c15),min((rise_c16-fall_c16),
+ min((rise_c17-fall_c17),min((rise_c18-fall_c18),min((rise_c19-fall_c19),min((rise_c20-fall_c20),
+ min((rise_c21-fall_c21),min((rise_c22-fall_c22),min((rise_c23-fall_c23),min((rise_c24-fall_c24),
+ min((rise_c25-fall_c25),min((rise_c26-fall_c26),min((rise_c27-fall_c27),min((rise_c28-fall_c28),
+ min((rise_c29-fall_c29),min((rise_c30-fall_c30),
+ (rise_c31-fall_c31)))))))))))))))))))))))))))))))))*1e12'
.meas tran dac_current avg i(vdac_meter) from=15209p to=30219p
.meas tran dac_mw param='dac_current*vdd*1e3'
.end
