retime select timing, swap down from tap 9 to tap 8 at 600 MHz
* t_s runs from the old tap's fall at its leaf (TB9 rising) to the new leaf enable (K4)
* crossing VDD/2, and tau is the spacing of TB8 and TB9 on that edge. The window is
* tau + 50 ps < t_s < T/2 - tau - 50 ps. Every enable that moves is held to it, and
* rise_margin_ps is left between the last of them and the new tap's next rise at its leaf.

.param period=1666.667p
* the band the search picks, the first at least 1.067T long (1.14 V is ss, 1.2 V tt and 1.26 V ff,
* tt's from the typical tables). A crossing takes the band of its supply.
.param band={vdd < 1.17 ? 0 : (vdd > 1.23 ? 6 : 3)}
.csparam vhalf={vdd/2}
.csparam half_ps={period/2*1e12}

vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 200p 150p 150p {period/2-150p} {period})
rref ref_source ext_clk 50

xcore ext_clk rx_clk clk360 early clk_logic line_long b0 b1 b2 fn0 fn1 fn2 fn3 fn4 sn0 sn1 sn2 sn3
+ apply_req mon_en mon_pulse vdd 0 burtap_core

* logic output cells
vb0 b0_src 0 {vdd*(band-2*floor(band/2))}
vb1 b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_src 0 {vdd*floor(band/4)}
xb0 b0 b0_src vdd 0 sg13g2_buf_1
xb1 b1 b1_src vdd 0 sg13g2_buf_1
xb2 b2 b2_src vdd 0 sg13g2_buf_1
vmon_en mon_en_src 0 0
xmon_en mon_en mon_en_src vdd 0 sg13g2_buf_1

* fine 0 to 15, select Gray 1100 (tap 9) to 0100 (tap 8), one APPLY_REQ toggle each
vfn0 fn0_src 0 pwl(0 0 14n 0 14.04n {vdd})
vfn1 fn1_src 0 pwl(0 0 14n 0 14.04n {vdd})
vfn2 fn2_src 0 pwl(0 0 14n 0 14.04n {vdd})
vfn3 fn3_src 0 pwl(0 0 14n 0 14.04n {vdd})
vfn4 fn4_src 0 0
vsn0 sn0_src 0 0
vsn1 sn1_src 0 0
vsn2 sn2_src 0 {vdd}
vsn3 sn3_src 0 pwl(0 {vdd} 14n {vdd} 14.04n 0)
vapply apply_src 0 pwl(0 0 3n 0 3.04n {vdd} 14n {vdd} 14.04n 0)
xfn0 fn0 fn0_src vdd 0 sg13g2_buf_1
xfn1 fn1 fn1_src vdd 0 sg13g2_buf_1
xfn2 fn2 fn2_src vdd 0 sg13g2_buf_1
xfn3 fn3 fn3_src vdd 0 sg13g2_buf_1
xfn4 fn4 fn4_src vdd 0 sg13g2_buf_1
xsn0 sn0 sn0_src vdd 0 sg13g2_buf_1
xsn1 sn1 sn1_src vdd 0 sg13g2_buf_1
xsn2 sn2 sn2_src vdd 0 sg13g2_buf_1
xsn3 sn3 sn3_src vdd 0 sg13g2_buf_1
xapply apply_req apply_src vdd 0 sg13g2_buf_1

.option klu method=trap
.tran 2p 22n 0 10p

.control
run

* select change and the taps around it
meas tran t_k_new when v(xcore.k4)=$&vhalf rise=last
meas tran t_k_old when v(xcore.k12)=$&vhalf fall=last
meas tran t_g_new when v(xcore.g1)=$&vhalf rise=last
meas tran t_g_old when v(xcore.g3)=$&vhalf fall=last
meas tran t_old when v(xcore.xpath.tb9)=$&vhalf rise=last to=t_k_new
meas tran t_new when v(xcore.xpath.tb8)=$&vhalf rise=last to=t_old

meas tran t_new_rise when v(xcore.xpath.tb8)=$&vhalf fall=1 td=t_old

* window
compose changes values t_k_new t_k_old t_g_new t_g_old
let t_s_ps = (t_k_new - t_old) * 1e12
let tau_ps = (t_old - t_new) * 1e12
let window_low_ps = tau_ps + 50
let window_high_ps = $&half_ps - tau_ps - 50
let margin_low_ps = (vecmin(changes) - t_old) * 1e12 - window_low_ps
let margin_high_ps = window_high_ps - (vecmax(changes) - t_old) * 1e12
let rise_margin_ps = (t_new_rise - vecmax(changes)) * 1e12
print t_s_ps tau_ps window_low_ps window_high_ps margin_low_ps margin_high_ps rise_margin_ps
.endc
.end
