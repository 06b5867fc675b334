* phase monitor back end, parent level: averager, ladder and comparator
.subckt monitor MON_PULSE CLK_LOGIC M0 M1 M2 M3 M4 MON_OUT VDD VSS
xmonavg MON_PULSE MON_AVG VSS mon_avg
xladder M0 M1 M2 M3 M4 MON_REF VDD VSS mon_ladder
xmoncmp CLK_LOGIC MON_AVG MON_REF MON_OUT VDD VSS mon_cmp
.ends monitor
