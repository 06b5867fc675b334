div4 toggle and delay at 480, 600 and 900 MHz
* Each clock starts high, so the operating point holds the first stage's precharge off, the
* state in which a node left to leakage loses its operating point. 900 MHz is the margin.
* The delay runs from the RX_CLK rise to each CLK_LOGIC edge it causes, read after 8 ns.

.csparam vhalf={vdd/2}
.csparam settle=8n

vsupply vdd 0 {vdd}

* RX_CLK at the three rates, 50 ps edges, high at the operating point
vclk480 clk480 0 pulse({vdd} 0 100p 50p 50p 991.667p 2083.333p)
vclk600 clk600 0 pulse({vdd} 0 100p 50p 50p 783.333p 1666.667p)
vclk900 clk900 0 pulse({vdd} 0 100p 50p 50p 505.556p 1111.111p)

* CLK_LOGIC loads: its wire and a kit flip-flop clock as the logic's first
xdiv480 clk480 logic480 vdd 0 div4
xwire480 logic480 0 cparasitic c=10f
xff480 q480 logic480 0 vdd vdd 0 sg13g2_dfrbpq_1
xdiv600 clk600 logic600 vdd 0 div4
xwire600 logic600 0 cparasitic c=10f
xff600 q600 logic600 0 vdd vdd 0 sg13g2_dfrbpq_1
xdiv900 clk900 logic900 vdd 0 div4
xwire900 logic900 0 cparasitic c=10f
xff900 q900 logic900 0 vdd vdd 0 sg13g2_dfrbpq_1

.option klu method=trap
.tran 2p 30n 0 10p

.control
run

* division: four RX_CLK rises between two CLK_LOGIC rises
meas tran up480 when v(logic480)=$&vhalf rise=1 td=$&settle
meas tran next480 when v(logic480)=$&vhalf rise=2 td=$&settle
meas tran clk_fourth480 when v(clk480)=$&vhalf rise=4 td=up480
meas tran clk_fifth480 when v(clk480)=$&vhalf rise=5 td=up480
meas tran up600 when v(logic600)=$&vhalf rise=1 td=$&settle
meas tran next600 when v(logic600)=$&vhalf rise=2 td=$&settle
meas tran clk_fourth600 when v(clk600)=$&vhalf rise=4 td=up600
meas tran clk_fifth600 when v(clk600)=$&vhalf rise=5 td=up600
meas tran up900 when v(logic900)=$&vhalf rise=1 td=$&settle
meas tran next900 when v(logic900)=$&vhalf rise=2 td=$&settle
meas tran clk_fourth900 when v(clk900)=$&vhalf rise=4 td=up900
meas tran clk_fifth900 when v(clk900)=$&vhalf rise=5 td=up900

* CLK_LOGIC edges after their RX_CLK rise
meas tran down480 when v(logic480)=$&vhalf fall=1 td=up480
meas tran down600 when v(logic600)=$&vhalf fall=1 td=up600
meas tran down900 when v(logic900)=$&vhalf fall=1 td=up900
meas tran cause_up480 when v(clk480)=$&vhalf rise=4 td=up480
meas tran cause_down480 when v(clk480)=$&vhalf rise=2 td=up480
meas tran cause_up600 when v(clk600)=$&vhalf rise=4 td=up600
meas tran cause_down600 when v(clk600)=$&vhalf rise=2 td=up600

* The fourth rise after a CLK_LOGIC rise must cause the next one, so a divider that counts
* three or five puts its next rise outside the fourth and fifth RX_CLK rises.
let divides480 = (next480 gt clk_fourth480) * (next480 lt clk_fifth480)
let divides600 = (next600 gt clk_fourth600) * (next600 lt clk_fifth600)
let divides900 = (next900 gt clk_fourth900) * (next900 lt clk_fifth900)
let ratio480 = (next480 - up480) / 2083.333e-12
let ratio600 = (next600 - up600) / 1666.667e-12
let ratio900 = (next900 - up900) / 1111.111e-12
let rise_delay480_ps = (next480 - cause_up480) * 1e12
let fall_delay480_ps = (down480 - cause_down480) * 1e12
let rise_delay600_ps = (next600 - cause_up600) * 1e12
let fall_delay600_ps = (down600 - cause_down600) * 1e12
print divides480 divides600 divides900 ratio480 ratio600 ratio900
print rise_delay480_ps fall_delay480_ps rise_delay600_ps fall_delay600_ps
.endc
.end
