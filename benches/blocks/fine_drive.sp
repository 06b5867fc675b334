* fine cell drive: DAC end voltages and output resistance, and the MUXOUT edges, for the fine cell's own bench

vsupply vdd 0 {vdd}

* DAC at codes 0 and 31, each once bare and once sinking 10 uA
vcode_low code_low 0 0
vcode_high code_high 0 {vdd}
xdac_low code_low code_low code_low code_low code_low vfine_low vdd 0 dac
xdac_low_load code_low code_low code_low code_low code_low vfine_low_load vdd 0 dac
xdac_high code_high code_high code_high code_high code_high vfine_high vdd 0 dac
xdac_high_load code_high code_high code_high code_high code_high vfine_high_load vdd 0 dac
isink_low vfine_low_load 0 10u
isink_high vfine_high_load 0 10u

* the kit resistors that stand for the DAC's output in the fine cell's own bench
vres_code0 res_code0 0 0.1
xres_code0 res_code0 res_code0_foot 0 rppd w=1u l=2.43u b=0
vres_code0_meter res_code0_foot 0 0
vres_code31 res_code31 0 0.1
xres_code31 res_code31 res_code31_foot 0 rppd w=1u l=1.85u b=0
vres_code31_meter res_code31_foot 0 0

* tap edge from a 50 ohm source with 150 ps edges, through a tap buffer, its wire and the multiplexer
vclk clk_source 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rclk clk_source tap 50
xtapbuf tap tb vdd 0 tapbuf
xwire_tb tb 0 cparasitic c=8f
xidle vdd idle vdd 0 tapbuf
vk_high k_high 0 {vdd}
vk_low k_low 0 0
xk0_buffer k0 k_high vdd 0 sg13g2_buf_1
xg0_buffer g0 k_high vdd 0 sg13g2_buf_1
xk_low_buffer k_off k_low vdd 0 sg13g2_buf_1
xmux tb idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ k0 k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off k_off
+ g0 k_off k_off k_off muxout vdd 0 mux16
xwire_muxout muxout 0 cparasitic c=2f
xfine muxout vfine_low clk360 vdd 0 fine
xwire_clk360 clk360 0 cparasitic c=35f

.tran 2p 7600p 0 10p

* DAC ends, V, and output resistance, ohm
.meas tran vfine_code0 find v(vfine_low) at=7500p
.meas tran vfine_code31 find v(vfine_high) at=7500p
.meas tran vfine_code0_loaded find v(vfine_low_load) at=7500p
.meas tran vfine_code31_loaded find v(vfine_high_load) at=7500p
.meas tran dac_rout_code0 param='(vfine_code0-vfine_code0_loaded)/10u'
.meas tran dac_rout_code31 param='(vfine_code31-vfine_code31_loaded)/10u'

* those resistors, ohm
.meas tran code0_current find i(vres_code0_meter) at=7500p
.meas tran code31_current find i(vres_code31_meter) at=7500p
.meas tran rdac_code0 param='0.1/code0_current'
.meas tran rdac_code31 param='0.1/code31_current'

* MUXOUT edges in the third cycle, 20 to 80 %, ps
.meas tran muxout_rise trig v(muxout) val={0.2*vdd} rise=3 targ v(muxout) val={0.8*vdd} rise=3
.meas tran muxout_fall trig v(muxout) val={0.8*vdd} fall=3 targ v(muxout) val={0.2*vdd} fall=3
.meas tran muxout_rise_ps param='muxout_rise*1e12'
.meas tran muxout_fall_ps param='muxout_fall*1e12'
.end
