* two 533 MHz clocks at 1.14 V, CLK360 one period and 37 ps behind RX_CLK
vrx rx_clk 0 pulse(0 1.14 100p 50p 50p 888p 1876p)
v360 clk360 0 pulse(0 1.14 2013p 50p 50p 888p 1876p)
rrx rx_clk 0 1k
r360 clk360 0 1k
.control
tran 200p 4.2n 0 400p
wrdata clocks.txt v(rx_clk) v(clk360)
set wr_singlescale
set wr_vecnames
wrdata clocks_named.txt v(rx_clk) v(clk360)
quit
.endc
.end
