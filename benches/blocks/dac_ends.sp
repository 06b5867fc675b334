* DAC ends: VFINE at codes 0, 15 and 31 against the fine switch's threshold, and the cells' headroom

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vdac_meter vdd vdd_dac 0

* one DAC at each code, each loading a fine cell with its input held low
xdac0 0 0 0 0 0 vfine0 vdd 0 dac
xfine0 0 vfine0 out0 vdd 0 fine
xdac15 high high high high 0 vfine15 vdd 0 dac
xfine15 0 vfine15 out15 vdd 0 fine
xdac31 high high high high high vfine31 vdd_dac 0 dac
xfine31 0 vfine31 out31 vdd 0 fine

.control
op

* The switch sits with its source at ground here (C0 is emptied while IN is low), which is where
* its threshold is quoted.
let vth_switch = @n.xfine0.xs0.nsg13_lv_nmos[vth]
let vfine_c00 = v(vfine0)
let vfine_c15 = v(vfine15)
let vfine_c31 = v(vfine31)
let overdrive_c00 = vfine_c00 - vth_switch
let overdrive_c31 = vfine_c31 - vth_switch
let span = vfine_c31 - vfine_c00

* The output stage is the 16-unit cell and its switch to VFINE. Its ceiling is the highest VFINE at
* which the cell stays saturated, VDD less the cell's saturation voltage and the switch's drop.
let ceiling = v(vdd) - abs(@n.xdac31.xu4.nsg13_lv_pmos[vdss]) - abs(@n.xdac31.xv4.nsg13_lv_pmos[vds])
let headroom = ceiling - vfine_c31
let foot = v(xdac0.foot)
let dac_mw = i(vdac_meter) * v(vdd) * 1e3
print vth_switch vfine_c00 vfine_c15 vfine_c31 overdrive_c00 overdrive_c31 span
print ceiling headroom foot dac_mw
.endc
.end
