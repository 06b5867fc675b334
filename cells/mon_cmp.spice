* monitor comparator, double tail, decides at the falling edge of CLK
.subckt mon_cmp CLK INP INN OUT VDD VSS

* input stage, integrates on fp and fn while CLK is low
xtail tail CLK VDD VDD sg13_lv_pmos w=0.5u l=0.5u ; weak tail holds the pair at VSG near 0.6 V, gm/ID 8 to 10 in the tt table, for integration gain
xinp fp INP tail VDD sg13_lv_pmos w=4u l=0.6u ; 2.4 um2 gives 2.0 mV pair sigma from A_VT 2.2 mV um a device
xinn fn INN tail VDD sg13_lv_pmos w=4u l=0.6u ; matched to xinp
xrp fp CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; clears fp (about 30 fF) early in the reset half
xrn fn CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; matched to xrp

* latch, held high while fp and fn are low
xpa outa fp VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; weak precharge, gives way once xia turns on
xpb outb fn VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; matched to xpa
xca outa outb VDD VDD sg13_lv_pmos w=1u l=0.2u ; holds the winner high
xcb outb outa VDD VDD sg13_lv_pmos w=1u l=0.2u ; matched to xca
xna outa outb sa VSS sg13_lv_nmos w=1u l=0.2u ; regeneration, its mismatch divided by two stages of gain
xnb outb outa sb VSS sg13_lv_nmos w=1u l=0.2u ; matched to xna
xia sa fp VSS VSS sg13_lv_nmos w=2u l=1u ; 2 um2, its 3.9 mV pair sigma is divided by the input stage gain
xib sb fn VSS VSS sg13_lv_nmos w=2u l=1u ; matched to xia

* set-reset latch, small set devices keep the load on outa and outb nearly state independent
xset OUT outb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; overrides the keeper's long NMOS
xclr outbar outa VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; matched to xset
xhp1 OUT outbar VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; keeper, drives one logic input
xhn1 OUT outbar VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; long, so xset wins
xhp2 outbar OUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; keeper
xhn2 outbar OUT VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; long, so xclr wins
.ends mon_cmp
