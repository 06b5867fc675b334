* DAC settling: delay of the first edge about 600 ps after a code change against the settled delay, 533 MHz
* All five code bits switch together, up from 0 to 31 and back down, then across the mid-scale carry from
* 15 to 16 and back. The bits change 380 ps ahead of a tap edge, which puts the next MUXOUT edge about
* 600 ps after them at ss. The window figures give the time each run actually had, from F4 at the DAC to
* MUXOUT. The carry moves every cell at once, so a skew between the bits shows there as a brief far code.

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
* codes 0, 31, 0, 15, 16 and 15, with F0 to F3 from one source and F4 from another
vcode_low code_low 0 pwl(0 0 20457.9p 0 20497.9p {vdd} 39219.6p {vdd} 39259.6p 0 50476.6p 0 50516.6p {vdd}
+ 65486.0p {vdd} 65526.0p 0 76743.6p 0 76783.6p {vdd})
vcode_high code_high 0 pwl(0 0 20457.9p 0 20497.9p {vdd} 39219.6p {vdd} 39259.6p 0 65486.0p 0 65526.0p {vdd}
+ 76743.6p {vdd} 76783.6p 0)
xf0_buffer f0 code_low vdd 0 sg13g2_buf_1
xwire_f0 f0 0 cparasitic c=6f
xf1_buffer f1 code_low vdd 0 sg13g2_buf_1
xwire_f1 f1 0 cparasitic c=6f
xf2_buffer f2 code_low vdd 0 sg13g2_buf_1
xwire_f2 f2 0 cparasitic c=6f
xf3_buffer f3 code_low vdd 0 sg13g2_buf_1
xwire_f3 f3 0 cparasitic c=6f
xf4_buffer f4 code_high vdd 0 sg13g2_buf_1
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

.tran 2p 88000p 0 10p

* code 0 to 31
.meas tran window_up trig v(f4) val={vdd/2} rise=1 td=20257.9p targ v(muxout) val={vdd/2} rise=1 td=20457.9p
.meas tran first_up trig v(muxout) val={vdd/2} rise=1 td=20457.9p targ v(clk360) val={vdd/2} rise=1 td=20457.9p
.meas tran settled_up trig v(muxout) val={vdd/2} rise=1 td=27962.6p targ v(clk360) val={vdd/2} rise=1 td=27962.6p
.meas tran settle_up_ps param='abs(first_up-settled_up)*1e12'

* code 31 to 0
.meas tran window_down trig v(f4) val={vdd/2} fall=1 td=39019.6p targ v(muxout) val={vdd/2} rise=1 td=39219.6p
.meas tran first_down trig v(muxout) val={vdd/2} rise=1 td=39219.6p targ v(clk360) val={vdd/2} rise=1 td=39219.6p
.meas tran settled_down trig v(muxout) val={vdd/2} rise=1 td=46724.3p targ v(clk360) val={vdd/2} rise=1 td=46724.3p
.meas tran settle_down_ps param='abs(first_down-settled_down)*1e12'

* code 15 to 16
.meas tran window_carry trig v(f4) val={vdd/2} rise=1 td=65286.0p targ v(muxout) val={vdd/2} rise=1 td=65486.0p
.meas tran first_carry trig v(muxout) val={vdd/2} rise=1 td=65486.0p targ v(clk360) val={vdd/2} rise=1 td=65486.0p
.meas tran settled_carry trig v(muxout) val={vdd/2} rise=1 td=72990.7p targ v(clk360) val={vdd/2} rise=1 td=72990.7p
.meas tran settle_carry_ps param='abs(first_carry-settled_carry)*1e12'

* code 16 to 15
.meas tran window_borrow trig v(f4) val={vdd/2} fall=1 td=76543.6p targ v(muxout) val={vdd/2} rise=1 td=76743.6p
.meas tran first_borrow trig v(muxout) val={vdd/2} rise=1 td=76743.6p targ v(clk360) val={vdd/2} rise=1 td=76743.6p
.meas tran settled_borrow trig v(muxout) val={vdd/2} rise=1 td=84248.3p targ v(clk360) val={vdd/2} rise=1 td=84248.3p
.meas tran settle_borrow_ps param='abs(first_borrow-settled_borrow)*1e12'

* DAC supply at code 0 and at code 31
.meas tran dac_current_low avg i(vdac_meter) from=7705p to=15209p
.meas tran dac_current_high avg i(vdac_meter) from=26466p to=33971p
.meas tran dac_mw param='max(dac_current_low,dac_current_high)*vdd*1e3'
.end
