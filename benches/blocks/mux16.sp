mux16 delay from every tap buffer input to MUXOUT at 533 MHz
* Each tap is driven by its own line stage from one source, so all sixteen taps rise
* together, and the select steps through the coarse codes on source edges, three cycles each.
* A delay is read on the third cycle of a code, from TAPk to MUXOUT, for both edges.

.param period=1876.173p
.param t0={200p+3*period}
.param w={3*period}
.csparam vhalf={vdd/2}

vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 200p 150p 150p {period/2-150p} {period})
rref ref_source src 50

* taps, each with its line stage, the next stage and the tap wire as dline has them
xs1 src tap1 0 0 0 0 vdd 0 dstage
xn1 tap1 next1 0 0 0 0 vdd 0 dstage
xwt1 tap1 0 cparasitic c=4f
xs2 src tap2 0 0 0 0 vdd 0 dstage
xn2 tap2 next2 0 0 0 0 vdd 0 dstage
xwt2 tap2 0 cparasitic c=4f
xs3 src tap3 0 0 0 0 vdd 0 dstage
xn3 tap3 next3 0 0 0 0 vdd 0 dstage
xwt3 tap3 0 cparasitic c=4f
xs4 src tap4 0 0 0 0 vdd 0 dstage
xn4 tap4 next4 0 0 0 0 vdd 0 dstage
xwt4 tap4 0 cparasitic c=4f
xs5 src tap5 0 0 0 0 vdd 0 dstage
xn5 tap5 next5 0 0 0 0 vdd 0 dstage
xwt5 tap5 0 cparasitic c=4f
xs6 src tap6 0 0 0 0 vdd 0 dstage
xn6 tap6 next6 0 0 0 0 vdd 0 dstage
xwt6 tap6 0 cparasitic c=4f
xs7 src tap7 0 0 0 0 vdd 0 dstage
xn7 tap7 next7 0 0 0 0 vdd 0 dstage
xwt7 tap7 0 cparasitic c=4f
xs8 src tap8 0 0 0 0 vdd 0 dstage
xn8 tap8 next8 0 0 0 0 vdd 0 dstage
xwt8 tap8 0 cparasitic c=4f
xs9 src tap9 0 0 0 0 vdd 0 dstage
xn9 tap9 next9 0 0 0 0 vdd 0 dstage
xwt9 tap9 0 cparasitic c=4f
xs10 src tap10 0 0 0 0 vdd 0 dstage
xn10 tap10 next10 0 0 0 0 vdd 0 dstage
xwt10 tap10 0 cparasitic c=4f
xs11 src tap11 0 0 0 0 vdd 0 dstage
xn11 tap11 next11 0 0 0 0 vdd 0 dstage
xwt11 tap11 0 cparasitic c=4f
xs12 src tap12 0 0 0 0 vdd 0 dstage
xn12 tap12 next12 0 0 0 0 vdd 0 dstage
xwt12 tap12 0 cparasitic c=4f
xs13 src tap13 0 0 0 0 vdd 0 dstage
xn13 tap13 next13 0 0 0 0 vdd 0 dstage
xwt13 tap13 0 cparasitic c=4f
xs14 src tap14 0 0 0 0 vdd 0 dstage
xn14 tap14 next14 0 0 0 0 vdd 0 dstage
xwt14 tap14 0 cparasitic c=4f
xs15 src tap15 0 0 0 0 vdd 0 dstage
xn15 tap15 next15 0 0 0 0 vdd 0 dstage
xwt15 tap15 0 cparasitic c=4f
xs16 src tap16 0 0 0 0 vdd 0 dstage
xn16 tap16 next16 0 0 0 0 vdd 0 dstage
xwt16 tap16 0 cparasitic c=4f

* tap buffers and their wires to the multiplexer, as in path
xtb1 tap1 tb1 vdd 0 tapbuf
xwb1 tb1 0 cparasitic c=8f
xtb2 tap2 tb2 vdd 0 tapbuf
xwb2 tb2 0 cparasitic c=8f
xtb3 tap3 tb3 vdd 0 tapbuf
xwb3 tb3 0 cparasitic c=8f
xtb4 tap4 tb4 vdd 0 tapbuf
xwb4 tb4 0 cparasitic c=8f
xtb5 tap5 tb5 vdd 0 tapbuf
xwb5 tb5 0 cparasitic c=8f
xtb6 tap6 tb6 vdd 0 tapbuf
xwb6 tb6 0 cparasitic c=8f
xtb7 tap7 tb7 vdd 0 tapbuf
xwb7 tb7 0 cparasitic c=8f
xtb8 tap8 tb8 vdd 0 tapbuf
xwb8 tb8 0 cparasitic c=8f
xtb9 tap9 tb9 vdd 0 tapbuf
xwb9 tb9 0 cparasitic c=8f
xtb10 tap10 tb10 vdd 0 tapbuf
xwb10 tb10 0 cparasitic c=8f
xtb11 tap11 tb11 vdd 0 tapbuf
xwb11 tb11 0 cparasitic c=8f
xtb12 tap12 tb12 vdd 0 tapbuf
xwb12 tb12 0 cparasitic c=8f
xtb13 tap13 tb13 vdd 0 tapbuf
xwb13 tb13 0 cparasitic c=8f
xtb14 tap14 tb14 vdd 0 tapbuf
xwb14 tb14 0 cparasitic c=8f
xtb15 tap15 tb15 vdd 0 tapbuf
xwb15 tb15 0 cparasitic c=8f
xtb16 tap16 tb16 vdd 0 tapbuf
xwb16 tb16 0 cparasitic c=8f

xmux tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 g0 g1 g2 g3 muxout vdd 0 mux16

* MUXOUT loads: its wire, the fine cell with its DAC, and retime
xwm muxout 0 cparasitic c=2f
xfine muxout vfine clk360 vdd 0 fine
xdac 0 0 0 0 0 vfine vdd 0 dac
xwv vfine 0 cparasitic c=6f
xwc clk360 0 cparasitic c=20f
xretime 0 0 0 0 0 0 0 0 0 0 clk360 muxout f0 f1 f2 f3 f4
+ rk0 rk1 rk2 rk3 rk4 rk5 rk6 rk7 rk8 rk9 rk10 rk11 rk12 rk13 rk14 rk15 rg0 rg1 rg2 rg3 vdd 0 retime

* leaf and group enables through kit buffers, coarse code c from t0 + c w to t0 + (c + 1) w
vk0 k0_src 0 pwl(0 {vdd} {t0+w} {vdd} {t0+w+40p} 0)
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
vk8 k8_src 0 pwl(0 0 {t0+15*w} 0 {t0+15*w+40p} {vdd} {t0+16*w} {vdd} {t0+16*w+40p} 0)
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
vg2 g2_src 0 pwl(0 0 {t0+12*w} 0 {t0+12*w+40p} {vdd} {t0+16*w} {vdd} {t0+16*w+40p} 0)
xg2 g2 g2_src vdd 0 sg13g2_buf_1
xwg2 g2 0 cparasitic c=6f
vg3 g3_src 0 pwl(0 0 {t0+8*w} 0 {t0+8*w+40p} {vdd} {t0+12*w} {vdd} {t0+12*w+40p} 0)
xg3 g3 g3_src vdd 0 sg13g2_buf_1
xwg3 g3 0 cparasitic c=6f

.option klu method=trap
.tran 2p {t0+16*w} 0 10p

.control
run

* both edges of every input, each read from a quarter period ahead of its source edge in the
* third cycle of its code
let start = 200e-12 + 3 * 1876.173e-12 + 0 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise1 trig v(tap1) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall1 trig v(tap1) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 1 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise2 trig v(tap2) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall2 trig v(tap2) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 2 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise3 trig v(tap3) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall3 trig v(tap3) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 3 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise4 trig v(tap4) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall4 trig v(tap4) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 4 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise5 trig v(tap5) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall5 trig v(tap5) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 5 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise6 trig v(tap6) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall6 trig v(tap6) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 6 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise7 trig v(tap7) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall7 trig v(tap7) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 7 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise8 trig v(tap8) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall8 trig v(tap8) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 8 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise9 trig v(tap9) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall9 trig v(tap9) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 9 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise10 trig v(tap10) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall10 trig v(tap10) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 10 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise11 trig v(tap11) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall11 trig v(tap11) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 11 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise12 trig v(tap12) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall12 trig v(tap12) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 12 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise13 trig v(tap13) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall13 trig v(tap13) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 13 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise14 trig v(tap14) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall14 trig v(tap14) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 14 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise15 trig v(tap15) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall15 trig v(tap15) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
let start = 200e-12 + 3 * 1876.173e-12 + 15 * 3 * 1876.173e-12 + 2 * 1876.173e-12 - 0.25 * 1876.173e-12
let start_fall = start + 0.5 * 1876.173e-12
meas tran rise16 trig v(tap16) val=$&vhalf rise=1 td=start targ v(muxout) val=$&vhalf rise=1 td=start
meas tran fall16 trig v(tap16) val=$&vhalf fall=1 td=start_fall targ v(muxout) val=$&vhalf fall=1 td=start_fall
meas tran tapbuf_rise trig v(tap8) val=$&vhalf rise=1 td=start targ v(tb8) val=$&vhalf fall=1 td=start
meas tran tapbuf_fall trig v(tap8) val=$&vhalf fall=1 td=start_fall targ v(tb8) val=$&vhalf rise=1 td=start_fall

* figures
compose rises values rise1 rise2 rise3 rise4 rise5 rise6 rise7 rise8 rise9 rise10 rise11 rise12 rise13 rise14 rise15 rise16
compose falls values fall1 fall2 fall3 fall4 fall5 fall6 fall7 fall8 fall9 fall10 fall11 fall12 fall13 fall14 fall15 fall16
let rise_max_ps = vecmax(rises) * 1e12
let rise_spread_ps = (vecmax(rises) - vecmin(rises)) * 1e12
let fall_max_ps = vecmax(falls) * 1e12
let fall_spread_ps = (vecmax(falls) - vecmin(falls)) * 1e12
let tapbuf_rise_ps = tapbuf_rise * 1e12
let tapbuf_fall_ps = tapbuf_fall * 1e12
print rise_max_ps rise_spread_ps fall_max_ps fall_spread_ps tapbuf_rise_ps tapbuf_fall_ps
.endc
.end
