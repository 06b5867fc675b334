* div4: two TSPC toggle stages with weak paths on their held nodes
.subckt div4 CLK CLK_LOGIC VDD VSS

* first stage on CLK, output HALF fed back as its data
XP1A N1A HALF VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ series pmos pair charges XA in a 550 ps low phase at 900 MHz
XP2A XA CLK N1A VDD sg13_lv_pmos w=0.75u l=0.13u $ small clock load on RX_CLK
XN1A XA HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ single device, half the pmos pair
XP3A YA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ precharge, small clock load
XN2A YA XA N2A VSS sg13_lv_nmos w=0.5u l=0.13u $ evaluate stack, toggles past 2 GHz at ss
XN3A N2A CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ small clock load on RX_CLK
XP4A HALF YA VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ drives HALFB and its own data input, about 3 fF
XN4A HALF CLK N3A VSS sg13_lv_nmos w=0.5u l=0.13u $ small clock load on RX_CLK
XN5A N3A YA VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ stack with XN4A

* first stage held nodes
* While CLK is high YA and XA would be left to leakage, and while CLK is low HALF would, so the
* operating point at ss and -40 C found no state. Each node gets a weak path that agrees with its
* held value. YA equals HALFB once CLK has been high for a while, and the path disagrees only from
* a CLK rise until HALFB moves. Stronger paths stopped the divider at ss and -40 C, and longer
* ones load the timed nodes with their channels.
XWYA YA VSS HALFB VDD sg13_lv_pmos w=0.15u l=2u $ weak, about 3 uA; passes the high state whole and the low one to its leakage
XWXA XA VSS VSS VDD sg13_lv_pmos w=0.15u l=4u $ XA is low whenever CLK has been high; pmos, so the fight with the charging pair is small
XKPA HALF XA VDD VDD sg13_lv_pmos w=0.15u l=2u $ HALF keeper from XA, which is its complement while CLK is low
XKNA HALF XA VSS VSS sg13_lv_nmos w=0.15u l=4u $ HALF keeper, as weak as XKPA

* static clock for the second stage
* HALF is held only by its weak keeper while CLK is low, so the second stage is clocked from an
* inverter rather than from the dynamic node itself.
XP5 HALFB HALF VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives three clocked gates, about 3 fF
XN5 HALFB HALF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives three clocked gates

* second stage on HALFB
XP1B N1B QUARTER VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ same as the first stage, half the rate
XP2B XB HALFB N1B VDD sg13_lv_pmos w=0.75u l=0.13u $ same as XP2A
XN1B XB QUARTER VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XN1A
XP3B YB HALFB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XP3A
XN2B YB XB N2B VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XN2A
XN3B N2B HALFB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XN3A
XP4B QUARTER YB VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ same as XP4A
XN4B QUARTER HALFB N3B VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XN4A
XN5B N3B YB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XN5A

* second stage held nodes, CLK_LOGIC in the place of HALFB
XWYB YB VSS CLK_LOGIC VDD sg13_lv_pmos w=0.15u l=2u $ same as XWYA
XWXB XB VSS VSS VDD sg13_lv_pmos w=0.15u l=4u $ same as XWXA
XKPB QUARTER XB VDD VDD sg13_lv_pmos w=0.15u l=2u $ same as XKPA
XKNB QUARTER XB VSS VSS sg13_lv_nmos w=0.15u l=4u $ same as XKNA

* output buffer
XP6 CLK_LOGIC QUARTER VDD VDD sg13_lv_pmos w=2u l=0.13u $ 20 fF of bridge input and wire, FO4-like edges
XN6 CLK_LOGIC QUARTER VSS VSS sg13_lv_nmos w=1u l=0.13u $ 20 fF load, equal edges at 2:1
.ends
