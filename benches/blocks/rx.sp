rx delay and duty cycle at 0.4 V peak to peak, 533 MHz
* EXT_CLK swings 0.4 to 0.8 V with 150 ps edges from a 50 ohm source. RX_CLK carries its
* wire and every block it clocks in burtap_core. Both are read after 20.4 ns, once the input
* coupling has settled.

.param period=1876.173p
.csparam vhalf={vdd/2}

vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0.4 0.8 200p 150p 150p {period/2-150p} {period})
rref ref_source ext_clk 50
xrx ext_clk rx_clk vdd 0 rx

* RX_CLK loads as burtap_core has them
xwire_rx rx_clk 0 cparasitic c=30f
xline rx_clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 0 0 0 vdd 0 dline
xbbpd rx_clk 0 early vdd 0 bbpd
xdiv rx_clk clk_logic vdd 0 div4
xmonxor rx_clk 0 0 mon_pulse vdd 0 mon_xor

.option klu method=trap
.tran 2p 30n 0 10p

.control
run
meas tran rise_delay trig v(ext_clk) val=0.6 rise=1 td=20.4n targ v(rx_clk) val=$&vhalf rise=1 td=20.4n
meas tran fall_delay trig v(ext_clk) val=0.6 fall=1 td=20.4n targ v(rx_clk) val=$&vhalf fall=1 td=20.4n
meas tran high trig v(rx_clk) val=$&vhalf rise=1 td=20.4n targ v(rx_clk) val=$&vhalf fall=1 td=20.4n
meas tran cycle trig v(rx_clk) val=$&vhalf rise=1 td=20.4n targ v(rx_clk) val=$&vhalf rise=2 td=20.4n
let rise_delay_ps = rise_delay * 1e12
let fall_delay_ps = fall_delay * 1e12
let duty_pct = high / cycle * 100
print rise_delay_ps fall_delay_ps duty_pct
.endc
.end
