* monitor reference ladder, 0 to VDD/4 in 32 steps, with the averager's network on its output
.subckt mon_ladder M0 M1 M2 M3 M4 VREF VDD VSS

* top resistor, three string lengths in series
xrt1 VDD t2 VSS rppd w=4u l=290u ; 32 units with their contacts, so the ratio holds to 0.13 LSB over corners
xrt2 t2 t1 VSS rppd w=4u l=290u ; as xrt1
xrt3 t1 r32 VSS rppd w=4u l=290u ; as xrt1

* string, one unit a code
xr32 r32 r31 VSS rppd w=4u l=8.8u ; 589 ohm, 128 units keep the string under 20 uA at ff
xr31 r31 r30 VSS rppd w=4u l=8.8u ; as xr32
xr30 r30 r29 VSS rppd w=4u l=8.8u ; as xr32
xr29 r29 r28 VSS rppd w=4u l=8.8u ; as xr32
xr28 r28 r27 VSS rppd w=4u l=8.8u ; as xr32
xr27 r27 r26 VSS rppd w=4u l=8.8u ; as xr32
xr26 r26 r25 VSS rppd w=4u l=8.8u ; as xr32
xr25 r25 r24 VSS rppd w=4u l=8.8u ; as xr32
xr24 r24 r23 VSS rppd w=4u l=8.8u ; as xr32
xr23 r23 r22 VSS rppd w=4u l=8.8u ; as xr32
xr22 r22 r21 VSS rppd w=4u l=8.8u ; as xr32
xr21 r21 r20 VSS rppd w=4u l=8.8u ; as xr32
xr20 r20 r19 VSS rppd w=4u l=8.8u ; as xr32
xr19 r19 r18 VSS rppd w=4u l=8.8u ; as xr32
xr18 r18 r17 VSS rppd w=4u l=8.8u ; as xr32
xr17 r17 r16 VSS rppd w=4u l=8.8u ; as xr32
xr16 r16 r15 VSS rppd w=4u l=8.8u ; as xr32
xr15 r15 r14 VSS rppd w=4u l=8.8u ; as xr32
xr14 r14 r13 VSS rppd w=4u l=8.8u ; as xr32
xr13 r13 r12 VSS rppd w=4u l=8.8u ; as xr32
xr12 r12 r11 VSS rppd w=4u l=8.8u ; as xr32
xr11 r11 r10 VSS rppd w=4u l=8.8u ; as xr32
xr10 r10 r9 VSS rppd w=4u l=8.8u ; as xr32
xr9 r9 r8 VSS rppd w=4u l=8.8u ; as xr32
xr8 r8 r7 VSS rppd w=4u l=8.8u ; as xr32
xr7 r7 r6 VSS rppd w=4u l=8.8u ; as xr32
xr6 r6 r5 VSS rppd w=4u l=8.8u ; as xr32
xr5 r5 r4 VSS rppd w=4u l=8.8u ; as xr32
xr4 r4 r3 VSS rppd w=4u l=8.8u ; as xr32
xr3 r3 r2 VSS rppd w=4u l=8.8u ; as xr32
xr2 r2 r1 VSS rppd w=4u l=8.8u ; as xr32
xr1 r1 VSS VSS rppd w=4u l=8.8u ; as xr32

* code complements
xip0 m0n M0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; near minimum, its 16 switch gates settle well inside a logic cycle
xin0 m0n M0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as xip0
xip1 m1n M1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; as xip0
xin1 m1n M1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as xip1
xip2 m2n M2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; as xip0
xin2 m2n M2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as xip2
xip3 m3n M3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; as xip0
xin3 m3n M3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as xip3
xip4 m4n M4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; as xip0
xin4 m4n M4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as xip4

* selector tree, M0 at the taps
xs0_0 VSS m0n s1_0 VSS sg13_lv_nmos w=1u l=0.13u ; 0.85 V of drive at ss, five in series stay small against the 35 kohm after them
xs0_1 r1 M0 s1_0 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_2 r2 m0n s1_1 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_3 r3 M0 s1_1 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_4 r4 m0n s1_2 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_5 r5 M0 s1_2 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_6 r6 m0n s1_3 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_7 r7 M0 s1_3 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_8 r8 m0n s1_4 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_9 r9 M0 s1_4 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_10 r10 m0n s1_5 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_11 r11 M0 s1_5 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_12 r12 m0n s1_6 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_13 r13 M0 s1_6 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_14 r14 m0n s1_7 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_15 r15 M0 s1_7 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_16 r16 m0n s1_8 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_17 r17 M0 s1_8 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_18 r18 m0n s1_9 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_19 r19 M0 s1_9 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_20 r20 m0n s1_10 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_21 r21 M0 s1_10 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_22 r22 m0n s1_11 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_23 r23 M0 s1_11 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_24 r24 m0n s1_12 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_25 r25 M0 s1_12 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_26 r26 m0n s1_13 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_27 r27 M0 s1_13 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_28 r28 m0n s1_14 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_29 r29 M0 s1_14 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_30 r30 m0n s1_15 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs0_31 r31 M0 s1_15 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_0 s1_0 m1n s2_0 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_1 s1_1 M1 s2_0 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_2 s1_2 m1n s2_1 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_3 s1_3 M1 s2_1 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_4 s1_4 m1n s2_2 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_5 s1_5 M1 s2_2 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_6 s1_6 m1n s2_3 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_7 s1_7 M1 s2_3 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_8 s1_8 m1n s2_4 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_9 s1_9 M1 s2_4 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_10 s1_10 m1n s2_5 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_11 s1_11 M1 s2_5 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_12 s1_12 m1n s2_6 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_13 s1_13 M1 s2_6 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_14 s1_14 m1n s2_7 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs1_15 s1_15 M1 s2_7 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs2_0 s2_0 m2n s3_0 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs2_1 s2_1 M2 s3_0 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs2_2 s2_2 m2n s3_1 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs2_3 s2_3 M2 s3_1 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs2_4 s2_4 m2n s3_2 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs2_5 s2_5 M2 s3_2 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs2_6 s2_6 m2n s3_3 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs2_7 s2_7 M2 s3_3 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs3_0 s3_0 m3n s4_0 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs3_1 s3_1 M3 s4_0 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs3_2 s3_2 m3n s4_1 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs3_3 s3_3 M3 s4_1 VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs4_0 s4_0 m4n sel VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0
xs4_1 s4_1 M4 sel VSS sg13_lv_nmos w=1u l=0.13u ; as xs0_0

* copy of mon_avg, so that both comparator inputs see the same kickback network
xrc1 sel mid VSS rppd w=0.5u l=67.5u ; shorter than mon_avg by the mean source resistance of the taps and switches
xcc1 mid VSS cap_cmim w=10u l=10u ; as mon_avg
xrc2 mid VREF VSS rppd w=0.5u l=85u ; as mon_avg
xcc2 VREF VSS cap_cmim w=7u l=7u ; as mon_avg
.ends mon_ladder
