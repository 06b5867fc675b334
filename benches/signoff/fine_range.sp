* fine cell alone: rising OUT delay at the DAC's code 0 and code 31 voltages, 533 MHz

vsupply vdd 0 {vdd}

* MUXOUT stand-in, from a 50 ohm source with 150 ps edges through two inverters. The last one is
* sized so that the 20 to 80 % edges on IN come close to those of MUXOUT in benches/blocks/fine_drive.sp
* (rising 57, 81 and 43 ps at tt, ss and ff).
vclk clk_source 0 pulse(0 {vdd} 200p 150p 150p 788.09p 1876.17p)
rclk clk_source clk_in 50
xdrive_n1 clk_bar clk_in 0 0 sg13_lv_nmos w=1u l=0.13u
xdrive_p1 clk_bar clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u
xdrive_n0 mux_node clk_bar 0 0 sg13_lv_nmos w=0.32u l=0.13u
xdrive_p0 mux_node clk_bar vdd vdd sg13_lv_pmos w=0.64u l=0.13u
xdrive_n31 mux_node31 clk_bar 0 0 sg13_lv_nmos w=0.32u l=0.13u
xdrive_p31 mux_node31 clk_bar vdd vdd sg13_lv_pmos w=0.64u l=0.13u
xwire_in0 mux_node 0 cparasitic c=2f
xwire_in31 mux_node31 0 cparasitic c=2f

* VFINE from the DAC's end voltages at this corner (the corner's vfine_code0 and vfine_code31, from
* benches/blocks/fine_drive.sp) through kit resistors sized for the DAC's output resistance at tt,
* 694 ohm at code 0 and 545 ohm at code 31. They follow the res corner.
vcode0 dac0 0 {vfine_code0}
vcode31 dac31 0 {vfine_code31}
xrdac0 dac0 vfine0 0 rppd w=1u l=2.43u b=0
xrdac31 dac31 vfine31 0 rppd w=1u l=1.85u b=0
xwire_vfine0 vfine0 0 cparasitic c=6f
xwire_vfine31 vfine31 0 cparasitic c=6f

* the cell at both codes
xfine0 mux_node vfine0 out0 vdd 0 fine
xfine31 mux_node31 vfine31 out31 vdd 0 fine

* CLK360 load: 35 fF for its wire and the monitor XOR, and the detector's and retime's gates
xload0 out0 vdd 0 clk360_load
xload31 out31 vdd 0 clk360_load
.subckt clk360_load CLK360 VDD VSS
xwire CLK360 VSS cparasitic c=35f
xbbpd_p VDD CLK360 VDD VDD sg13_lv_pmos w=1u l=0.18u
xbbpd_n VSS CLK360 VSS VSS sg13_lv_nmos w=4u l=0.18u
xretime_p VDD CLK360 VDD VDD sg13_lv_pmos w=2u l=0.13u
xretime_n VSS CLK360 VSS VSS sg13_lv_nmos w=2.1u l=0.13u
.ends clk360_load

.tran 2p 7900p 0 10p

* third rising edge, ps
.meas tran rise_code0 trig v(mux_node) val={vdd/2} rise=3 targ v(out0) val={vdd/2} rise=3
.meas tran rise_code31 trig v(mux_node31) val={vdd/2} rise=3 targ v(out31) val={vdd/2} rise=3
.meas tran in_rise trig v(mux_node) val={0.2*vdd} rise=3 targ v(mux_node) val={0.8*vdd} rise=3
.meas tran in_fall trig v(mux_node) val={0.8*vdd} fall=3 targ v(mux_node) val={0.2*vdd} fall=3
.meas tran delay_code0_ps param='rise_code0*1e12'
.meas tran delay_code31_ps param='rise_code31*1e12'
.meas tran in_rise_ps param='in_rise*1e12'
.meas tran in_fall_ps param='in_fall*1e12'
.meas tran range_ps param='(rise_code31-rise_code0)*1e12'
.end
