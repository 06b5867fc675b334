* mux16: Gray-ordered one-hot transmission gates and an enabled output stage, inverting
.subckt mux16 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 G0 G1 G2 G3 OUT VDD VSS

* leaves, enable Ka passes the input whose Gray code is a
* K0 to K15 and G0 to G3 come straight from retime's latches, so the only gate between
* a latch and a leaf is the complement for the leaf PMOS, which passes the untimed edge.
XD0N K0B K0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; complement for the leaf PMOS, light on the registered enable
XD0P K0B K0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; 2:1
XL0N A0 K0 IN1 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL0P A0 K0B IN1 VDD sg13_lv_pmos w=1.2u l=0.13u ; rising input only; MUXOUT falls early enough to clock retime 25 ps inside its window
XD1N K1B K1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD1P K1B K1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL1N A0 K1 IN2 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL1P A0 K1B IN2 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD2N K2B K2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD2P K2B K2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL2N A0 K2 IN4 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL2P A0 K2B IN4 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD3N K3B K3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD3P K3B K3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL3N A0 K3 IN3 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL3P A0 K3B IN3 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD4N K4B K4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD4P K4B K4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL4N A1 K4 IN8 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL4P A1 K4B IN8 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD5N K5B K5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD5P K5B K5 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL5N A1 K5 IN7 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL5P A1 K5B IN7 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD6N K6B K6 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD6P K6B K6 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL6N A1 K6 IN5 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL6P A1 K6B IN5 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD7N K7B K7 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD7P K7B K7 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL7N A1 K7 IN6 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL7P A1 K7B IN6 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD8N K8B K8 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD8P K8B K8 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL8N A2 K8 IN16 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL8P A2 K8B IN16 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD9N K9B K9 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD9P K9B K9 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL9N A2 K9 IN15 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL9P A2 K9B IN15 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD10N K10B K10 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD10P K10B K10 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL10N A2 K10 IN13 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL10P A2 K10B IN13 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD11N K11B K11 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD11P K11B K11 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL11N A2 K11 IN14 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL11P A2 K11B IN14 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD12N K12B K12 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD12P K12B K12 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL12N A3 K12 IN9 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL12P A3 K12B IN9 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD13N K13B K13 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD13P K13B K13 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL13N A3 K13 IN10 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL13P A3 K13B IN10 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD14N K14B K14 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD14P K14B K14 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL14N A3 K14 IN12 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL14P A3 K14B IN12 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P
XD15N K15B K15 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ; same as XD0N
XD15P K15B K15 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same as XD0P
XL15N A3 K15 IN11 VSS sg13_lv_nmos w=0.7u l=0.13u ; same as XL0N
XL15P A3 K15B IN11 VDD sg13_lv_pmos w=1.2u l=0.13u ; same as XL0P

* idle groups held high
XH0 A0 G0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak, only holds an idle group node high
XH1 A1 G1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak, only holds an idle group node high
XH2 A2 G2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak, only holds an idle group node high
XH3 A3 G3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak, only holds an idle group node high

* output stage, a PMOS and an enabled NMOS pair a group
XP0 OUT A0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; rising MUXOUT is the timed edge, about 20 fF
XE0 OUT G0 Q0 VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; enable next to MUXOUT, so every group sees the same load
XN0 Q0 A0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; falling MUXOUT clocks retime, so it sets part of t_s
XP1 OUT A1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; rising MUXOUT is the timed edge, about 20 fF
XE1 OUT G1 Q1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; enable next to MUXOUT, so every group sees the same load
XN1 Q1 A1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; falling MUXOUT clocks retime
XP2 OUT A2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; rising MUXOUT is the timed edge, about 20 fF
XE2 OUT G2 Q2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; enable next to MUXOUT, so every group sees the same load
XN2 Q2 A2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; falling MUXOUT clocks retime
XP3 OUT A3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; rising MUXOUT is the timed edge, about 20 fF
XE3 OUT G3 Q3 VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; enable next to MUXOUT, so every group sees the same load
XN3 Q3 A3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; falling MUXOUT clocks retime
.ends mux16
