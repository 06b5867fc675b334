bbpd held inputs, turn and decision time at 533 MHz
* Four detectors hold D at a rail, two clocked from a clock that is high at the operating point
* (evaluate) and two from one that is low (precharge), so every held state must find its
* operating point. Their EARLY must read low with D low and VDD with D high.
* A fifth detector sees D's period 0.5 ps longer than CLK's, so D slides from 10 ps early to
* 10 ps late in 41 cycles. The turn is the skew (D less CLK, at the inputs) where EARLY first
* falls, and the span runs from there to its last crossing, 0 for a clean turn. The decision
* time runs from CLK at VDD/2 to ON or OP at VDD/2 in the first and the last cycle.

.param period=1876.173p
.param slide=0.5p
.param first_skew=-10p
.param start=1n
.param cycles=41
.csparam vhalf={vdd/2}
.csparam period={period}
.csparam slide={slide}
.csparam first_skew={first_skew}
.csparam start={start}
.csparam cycles={cycles}

vsupply vdd 0 {vdd}

* clocks, 50 ps edges
vclk_high clk_high 0 pulse({vdd} 0 {start-period/2} 50p 50p {period/2-50p} {period})
vclk_low clk_low 0 pulse(0 {vdd} {start} 50p 50p {period/2-50p} {period})
vd_slide d_slide 0 pulse(0 {vdd} {start+first_skew} 50p 50p {period/2-50p} {period+slide})

* held D
xlow_eval clk_high 0 early_low_eval vdd 0 bbpd
xhigh_eval clk_high vdd early_high_eval vdd 0 bbpd
xlow_pre clk_low 0 early_low_pre vdd 0 bbpd
xhigh_pre clk_low vdd early_high_pre vdd 0 bbpd

* sliding D
xslide clk_low d_slide early_slide vdd 0 bbpd

.option klu method=trap
.tran 2p {start+(cycles+1)*period} 0 10p

.control
run
let stop = start + cycles * period

* held states
meas tran early_low_eval_v find v(early_low_eval) at=$&stop
meas tran early_high_eval_v find v(early_high_eval) at=$&stop
meas tran early_low_pre_v find v(early_low_pre) at=$&stop
meas tran early_high_pre_v find v(early_high_pre) at=$&stop

* turn, from the cycle of EARLY's first fall and of its last crossing
let settle = start + 2 * period
meas tran t_first when v(early_slide)=$&vhalf fall=1 td=$&settle
meas tran t_last when v(early_slide)=$&vhalf cross=last
let first_late = floor((t_first - start) / period)
let last_change = floor((t_last - start) / period)
let offset_ps = (first_skew + (first_late - 0.5) * slide) * 1e12
let turn_span_ps = (last_change - first_late) * slide * 1e12

* decision time in the first and the last cycle
let early_from = start + 2 * period - period / 4
let late_from = start + (cycles - 1) * period - period / 4
meas tran resolve_early trig v(clk_low) val=$&vhalf rise=1 td=$&early_from targ v(xslide.on) val=$&vhalf fall=1 td=$&early_from
meas tran resolve_late trig v(clk_low) val=$&vhalf rise=1 td=$&late_from targ v(xslide.op) val=$&vhalf fall=1 td=$&late_from
let resolve_early_ps = resolve_early * 1e12
let resolve_late_ps = resolve_late * 1e12
print offset_ps turn_span_ps resolve_early_ps resolve_late_ps
.endc
.end
