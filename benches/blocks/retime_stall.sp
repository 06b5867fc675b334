retime stalled select clock at 533 MHz
* EXT_CLK stops after 24 cycles. DEAD must fall once edges arrive, rise again 13 to 37 ns
* after the last one, and then hold the select latches open, so that a new SN (tap 9
* instead of tap 8) reaches the enables with no clock at all.

.param period=1876.173p
.csparam vhalf={vdd/2}

vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 200p 150p 150p {period/2-150p} {period} 24)
rref ref_source ext_clk 50

xcore ext_clk rx_clk clk360 early clk_logic line_long b0 b1 b2 fn0 fn1 fn2 fn3 fn4 sn0 sn1 sn2 sn3
+ apply_req mon_en mon_pulse vdd 0 burtap_core

* logic output cells, band 1, fine 0, select Gray 0100 and 1100 from 90 ns
vb0 b0_src 0 {vdd}
xb0 b0 b0_src vdd 0 sg13g2_buf_1
xb1 b1 0 vdd 0 sg13g2_buf_1
xb2 b2 0 vdd 0 sg13g2_buf_1
xmon_en mon_en 0 vdd 0 sg13g2_buf_1
xfn0 fn0 0 vdd 0 sg13g2_buf_1
xfn1 fn1 0 vdd 0 sg13g2_buf_1
xfn2 fn2 0 vdd 0 sg13g2_buf_1
xfn3 fn3 0 vdd 0 sg13g2_buf_1
xfn4 fn4 0 vdd 0 sg13g2_buf_1
xsn0 sn0 0 vdd 0 sg13g2_buf_1
xsn1 sn1 0 vdd 0 sg13g2_buf_1
vsn2 sn2_src 0 {vdd}
xsn2 sn2 sn2_src vdd 0 sg13g2_buf_1
vsn3 sn3_src 0 pwl(0 0 90n 0 90.04n {vdd})
xsn3 sn3 sn3_src vdd 0 sg13g2_buf_1
xapply apply_req 0 vdd 0 sg13g2_buf_1

.option klu method=trap
.tran 2p 100n 0 20p

.control
run
meas tran release when v(xcore.xretime.dead)=$&vhalf fall=1
meas tran last_edge when v(xcore.muxout)=$&vhalf fall=last
meas tran dead when v(xcore.xretime.dead)=$&vhalf rise=1 td=last_edge
meas tran new_code when v(sn3)=$&vhalf rise=1
meas tran follow when v(xcore.k12)=$&vhalf rise=1 td=new_code
meas tran leave when v(xcore.k4)=$&vhalf fall=1 td=new_code
let release_ns = release * 1e9
let timeout_ns = (dead - last_edge) * 1e9
let follow_ps = (follow - new_code) * 1e12
let leave_ps = (leave - new_code) * 1e12
print release_ns timeout_ns follow_ps leave_ps
.endc
.end
