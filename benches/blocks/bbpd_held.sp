bbpd operating points with CLK and D held at the rails
* One detector for each of the four held states. Every inner node must have a path at DC, so
* SD, SR, ON, OP and TAIL must come out at a rail or close to one, and with CLK high and D low
* ON must be high and OP low.

vsupply vdd 0 {vdd}
xeval_low vdd 0 early_eval_low vdd 0 bbpd
xeval_high vdd vdd early_eval_high vdd 0 bbpd
xpre_low 0 0 early_pre_low vdd 0 bbpd
xpre_high 0 vdd early_pre_high vdd 0 bbpd

.option klu

.control
op
let sd_eval_low = v(xeval_low.sd)
let sr_eval_low = v(xeval_low.sr)
let on_eval_low = v(xeval_low.on)
let op_eval_low = v(xeval_low.op)
let tail_eval_low = v(xeval_low.tail)
let sd_eval_high = v(xeval_high.sd)
let sr_eval_high = v(xeval_high.sr)
let on_eval_high = v(xeval_high.on)
let op_eval_high = v(xeval_high.op)
let tail_eval_high = v(xeval_high.tail)
let sd_pre_low = v(xpre_low.sd)
let sr_pre_low = v(xpre_low.sr)
let on_pre_low = v(xpre_low.on)
let op_pre_low = v(xpre_low.op)
let tail_pre_low = v(xpre_low.tail)
let sd_pre_high = v(xpre_high.sd)
let sr_pre_high = v(xpre_high.sr)
let on_pre_high = v(xpre_high.on)
let op_pre_high = v(xpre_high.op)
let tail_pre_high = v(xpre_high.tail)
print sd_eval_low sr_eval_low on_eval_low op_eval_low tail_eval_low
print sd_eval_high sr_eval_high on_eval_high op_eval_high tail_eval_high
print sd_pre_low sr_pre_low on_pre_low op_pre_low tail_pre_low
print sd_pre_high sr_pre_high on_pre_high op_pre_high tail_pre_high
.endc
.end
