* monitor averager, two RC sections
.subckt mon_avg IN OUT VSS
xr1 IN mid VSS rppd w=0.5u l=85u ; 43.6 kohm, about 40 times the XOR's 2-stack pull-up, so their difference moves the mean little
xc1 mid VSS cap_cmim w=10u l=10u ; 156 fF, first pole near 6.8 ns
xr2 mid OUT VSS rppd w=0.5u l=85u ; as xr1
xc2 OUT VSS cap_cmim w=7u l=7u ; 77 fF, second pole near 3.4 ns, ripple under 1.5 mV pp at 960 MHz, settling under 100 ns at ss
.ends mon_avg
