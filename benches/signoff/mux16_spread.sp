mux16 spread of the sixteen tap-to-OUT delays at 533 MHz
* Sixteen identical tap drivers, odd and even taps in antiphase so that a wrongly selected
* neighbour moves OUT by half a period. The select steps through the coarse codes in order,
* two cycles each, and every delay is read in the second cycle of its code.

.param period=1876.173p
.param w={2*period}
* codes change a tenth of a period ahead of a tap edge, when OUT has settled from the last one
.param t0={200p+2*period-period/10}
.csparam vhalf={vdd/2}

vsupply vdd 0 {vdd}
vodd odd_in 0 pulse({vdd} 0 200p 100p 100p {period/2-100p} {period})
xodd odd odd_in vdd 0 sg13g2_buf_16
veven even_in 0 pulse(0 {vdd} 200p 100p 100p {period/2-100p} {period})
xeven even even_in vdd 0 sg13g2_buf_16

* line stage output, the next stage's input, tap wire, tap buffer and its wire to the multiplexer
.subckt tapdrive SRC IN VDD VSS
XSP TAP SRC VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; dstage output inverter
XSN TAP SRC VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XNP NEXT TAP VDD VDD sg13_lv_pmos w=1.6u l=0.13u ; next dstage input
XNN NEXT TAP VSS VSS sg13_lv_nmos w=0.82u l=0.13u
XWT TAP VSS cparasitic c=4f
XBP IN TAP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; tapbuf
XBN IN TAP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XWB IN VSS cparasitic c=8f
.ends tapdrive

xt1 odd tb1 vdd 0 tapdrive
xt2 even tb2 vdd 0 tapdrive
xt3 odd tb3 vdd 0 tapdrive
xt4 even tb4 vdd 0 tapdrive
xt5 odd tb5 vdd 0 tapdrive
xt6 even tb6 vdd 0 tapdrive
xt7 odd tb7 vdd 0 tapdrive
xt8 even tb8 vdd 0 tapdrive
xt9 odd tb9 vdd 0 tapdrive
xt10 even tb10 vdd 0 tapdrive
xt11 odd tb11 vdd 0 tapdrive
xt12 even tb12 vdd 0 tapdrive
xt13 odd tb13 vdd 0 tapdrive
xt14 even tb14 vdd 0 tapdrive
xt15 odd tb15 vdd 0 tapdrive
xt16 even tb16 vdd 0 tapdrive

xmux tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 g0 g1 g2 g3 out vdd 0 mux16

* OUT loads: its wire, the fine cell's first two inverters and retime's MUXOUT gates
xwo out 0 cparasitic c=2f
xf1p f1 out vdd vdd sg13_lv_pmos w=1.96u l=0.13u
xf1n f1 out 0 0 sg13_lv_nmos w=0.98u l=0.13u
xf2p f2 f1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xf2n f2 f1 0 0 sg13_lv_nmos w=0.7u l=0.13u
xrsp clk_s out vdd vdd sg13_lv_pmos w=2u l=0.13u
xrsn clk_s out 0 0 sg13_lv_nmos w=1u l=0.13u
xren ren out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrep rep out vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* leaf and group enables through kit buffers, code c from t0 + c w to t0 + (c + 1) w
vk0 k0_src 0 pwl(0 {vdd} {t0+1*w} {vdd} {t0+1*w+40p} 0)
xk0 k0 k0_src vdd 0 sg13g2_buf_1
xwk0 k0 0 cparasitic c=6f
vk1 k1_src 0 pwl(0 0 {t0+1*w} 0 {t0+1*w+40p} {vdd} {t0+2*w} {vdd} {t0+2*w+40p} 0)
xk1 k1 k1_src vdd 0 sg13g2_buf_1
xwk1 k1 0 cparasitic c=6f
vk2 k2_src 0 pwl(0 0 {t0+3*w} 0 {t0+3*w+40p} {vdd} {t0+4*w} {vdd} {t0+4*w+40p} 0)
xk2 k2 k2_src vdd 0 sg13g2_buf_1
xwk2 k2 0 cparasitic c=6f
vk3 k3_src 0 pwl(0 0 {t0+2*w} 0 {t0+2*w+40p} {vdd} {t0+3*w} {vdd} {t0+3*w+40p} 0)
xk3 k3 k3_src vdd 0 sg13g2_buf_1
xwk3 k3 0 cparasitic c=6f
vk4 k4_src 0 pwl(0 0 {t0+7*w} 0 {t0+7*w+40p} {vdd} {t0+8*w} {vdd} {t0+8*w+40p} 0)
xk4 k4 k4_src vdd 0 sg13g2_buf_1
xwk4 k4 0 cparasitic c=6f
vk5 k5_src 0 pwl(0 0 {t0+6*w} 0 {t0+6*w+40p} {vdd} {t0+7*w} {vdd} {t0+7*w+40p} 0)
xk5 k5 k5_src vdd 0 sg13g2_buf_1
xwk5 k5 0 cparasitic c=6f
vk6 k6_src 0 pwl(0 0 {t0+4*w} 0 {t0+4*w+40p} {vdd} {t0+5*w} {vdd} {t0+5*w+40p} 0)
xk6 k6 k6_src vdd 0 sg13g2_buf_1
xwk6 k6 0 cparasitic c=6f
vk7 k7_src 0 pwl(0 0 {t0+5*w} 0 {t0+5*w+40p} {vdd} {t0+6*w} {vdd} {t0+6*w+40p} 0)
xk7 k7 k7_src vdd 0 sg13g2_buf_1
xwk7 k7 0 cparasitic c=6f
vk8 k8_src 0 pwl(0 0 {t0+15*w} 0 {t0+15*w+40p} {vdd})
xk8 k8 k8_src vdd 0 sg13g2_buf_1
xwk8 k8 0 cparasitic c=6f
vk9 k9_src 0 pwl(0 0 {t0+14*w} 0 {t0+14*w+40p} {vdd} {t0+15*w} {vdd} {t0+15*w+40p} 0)
xk9 k9 k9_src vdd 0 sg13g2_buf_1
xwk9 k9 0 cparasitic c=6f
vk10 k10_src 0 pwl(0 0 {t0+12*w} 0 {t0+12*w+40p} {vdd} {t0+13*w} {vdd} {t0+13*w+40p} 0)
xk10 k10 k10_src vdd 0 sg13g2_buf_1
xwk10 k10 0 cparasitic c=6f
vk11 k11_src 0 pwl(0 0 {t0+13*w} 0 {t0+13*w+40p} {vdd} {t0+14*w} {vdd} {t0+14*w+40p} 0)
xk11 k11 k11_src vdd 0 sg13g2_buf_1
xwk11 k11 0 cparasitic c=6f
vk12 k12_src 0 pwl(0 0 {t0+8*w} 0 {t0+8*w+40p} {vdd} {t0+9*w} {vdd} {t0+9*w+40p} 0)
xk12 k12 k12_src vdd 0 sg13g2_buf_1
xwk12 k12 0 cparasitic c=6f
vk13 k13_src 0 pwl(0 0 {t0+9*w} 0 {t0+9*w+40p} {vdd} {t0+10*w} {vdd} {t0+10*w+40p} 0)
xk13 k13 k13_src vdd 0 sg13g2_buf_1
xwk13 k13 0 cparasitic c=6f
vk14 k14_src 0 pwl(0 0 {t0+11*w} 0 {t0+11*w+40p} {vdd} {t0+12*w} {vdd} {t0+12*w+40p} 0)
xk14 k14 k14_src vdd 0 sg13g2_buf_1
xwk14 k14 0 cparasitic c=6f
vk15 k15_src 0 pwl(0 0 {t0+10*w} 0 {t0+10*w+40p} {vdd} {t0+11*w} {vdd} {t0+11*w+40p} 0)
xk15 k15 k15_src vdd 0 sg13g2_buf_1
xwk15 k15 0 cparasitic c=6f
vg0 g0_src 0 pwl(0 {vdd} {t0+4*w} {vdd} {t0+4*w+40p} 0)
xg0 g0 g0_src vdd 0 sg13g2_buf_1
xwg0 g0 0 cparasitic c=6f
vg1 g1_src 0 pwl(0 0 {t0+4*w} 0 {t0+4*w+40p} {vdd} {t0+8*w} {vdd} {t0+8*w+40p} 0)
xg1 g1 g1_src vdd 0 sg13g2_buf_1
xwg1 g1 0 cparasitic c=6f
vg2 g2_src 0 pwl(0 0 {t0+12*w} 0 {t0+12*w+40p} {vdd})
xg2 g2 g2_src vdd 0 sg13g2_buf_1
xwg2 g2 0 cparasitic c=6f
vg3 g3_src 0 pwl(0 0 {t0+8*w} 0 {t0+8*w+40p} {vdd} {t0+12*w} {vdd} {t0+12*w+40p} 0)
xg3 g3 g3_src vdd 0 sg13g2_buf_1
xwg3 g3 0 cparasitic c=6f

.option klu method=trap
.tran 2p {t0+16*w} 0 10p

.control
run

* code c is read in its second cycle, each edge from a tenth of a period ahead of it
let start = 200e-12 + 3 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise1 trig v(xt1.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall1 trig v(xt1.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 5.5 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start - 0.5 * 1876.173e-12
meas tran rise2 trig v(xt2.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall2 trig v(xt2.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 7 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise3 trig v(xt3.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall3 trig v(xt3.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 9.5 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start - 0.5 * 1876.173e-12
meas tran rise4 trig v(xt4.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall4 trig v(xt4.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 11 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise5 trig v(xt5.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall5 trig v(xt5.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 13.5 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start - 0.5 * 1876.173e-12
meas tran rise6 trig v(xt6.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall6 trig v(xt6.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 15 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise7 trig v(xt7.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall7 trig v(xt7.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 17.5 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start - 0.5 * 1876.173e-12
meas tran rise8 trig v(xt8.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall8 trig v(xt8.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 19 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise9 trig v(xt9.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall9 trig v(xt9.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 21.5 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start - 0.5 * 1876.173e-12
meas tran rise10 trig v(xt10.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall10 trig v(xt10.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 23 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise11 trig v(xt11.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall11 trig v(xt11.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 25.5 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start - 0.5 * 1876.173e-12
meas tran rise12 trig v(xt12.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall12 trig v(xt12.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 27 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise13 trig v(xt13.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall13 trig v(xt13.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 29.5 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start - 0.5 * 1876.173e-12
meas tran rise14 trig v(xt14.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall14 trig v(xt14.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 31 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise15 trig v(xt15.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall15 trig v(xt15.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 33.5 * 1876.173e-12 - 0.1 * 1876.173e-12
let start_fall = start - 0.5 * 1876.173e-12
meas tran rise16 trig v(xt16.tap) val=$&vhalf rise=1 td=start targ v(out) val=$&vhalf rise=1 td=start
meas tran fall16 trig v(xt16.tap) val=$&vhalf fall=1 td=start_fall targ v(out) val=$&vhalf fall=1 td=start_fall

compose rises values rise1 rise2 rise3 rise4 rise5 rise6 rise7 rise8 rise9 rise10 rise11 rise12 rise13 rise14 rise15 rise16
compose falls values fall1 fall2 fall3 fall4 fall5 fall6 fall7 fall8 fall9 fall10 fall11 fall12 fall13 fall14 fall15 fall16
let rise_max_ps = vecmax(rises) * 1e12
let rise_spread_ps = (vecmax(rises) - vecmin(rises)) * 1e12
let fall_max_ps = vecmax(falls) * 1e12
let fall_spread_ps = (vecmax(falls) - vecmin(falls)) * 1e12
print rise_max_ps rise_spread_ps fall_max_ps fall_spread_ps
.endc
.end
