* retime: apply-request synchroniser and code registers
.subckt retime APPLY_REQ FN0 FN1 FN2 FN3 FN4 SN0 SN1 SN2 SN3 CLK360 MUXOUT F0 F1 F2 F3 F4 S0 S1 S2 S3 VDD VSS

* select clock, MUXOUT falling edge delayed by d_s
* d_s is a single inverter. The kit clock gate and latch take 310 ps from clock to S at tt
* and 1.4 times that at ss, which puts t_s at ss and 600 MHz past its 648 ps limit even with
* no d_s at all. Both code registers therefore use the faster gate and latches below.
XPS CLK_S MUXOUT VDD VDD sg13_lv_pmos w=2u l=0.13u $ three flip-flop clocks, gate and latch, about 15 fF
XNS CLK_S MUXOUT VSS VSS sg13_lv_nmos w=1u l=0.13u $ 3 um in all on MUXOUT, about 4 fF

* toggle synchroniser and load flag
XF1 SYNC1 CLK_S APPLY_REQ VDD VDD VSS sg13g2_dfrbpq_1
XF2 SYNC2 CLK_S SYNC1 VDD VDD VSS sg13g2_dfrbpq_1
XF3 SYNC3 CLK_S SYNC2 VDD VDD VSS sg13g2_dfrbpq_1
XL LOAD SYNC2 SYNC3 VDD VSS sg13g2_xor2_1

* select gate
* LOAD is taken while CLK_S is low, so only the CLK_S edge after the flag opens the latches.
XPES1 PES1 LOAD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ enable latch, no speed need
XPES2 XES CLK_S PES1 VDD sg13_lv_pmos w=0.5u l=0.13u $ enable latch clock
XNES2 XES MUXOUT NES1 VSS sg13_lv_nmos w=0.5u l=0.13u $ enable latch clock
XNES1 NES1 LOAD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ enable latch, no speed need
XPES3 ENS XES VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ one NAND input and the keeper
XNES3 ENS XES VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ one NAND input and the keeper
XPES4 PES4 ENS VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, only holds the node
XPES5 XES MUXOUT PES4 VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper clock
XNES5 XES CLK_S NES4 VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper clock
XNES4 NES4 ENS VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, only holds the node
XPGS1 GSB CLK_S VDD VDD sg13_lv_pmos w=2u l=0.13u $ NAND, 8 latch clock gates on GSB
XPGS2 GSB ENS VDD VDD sg13_lv_pmos w=2u l=0.13u $ NAND, static input
XNGS1 GSB CLK_S NGS VSS sg13_lv_nmos w=3u l=0.13u $ NAND stack, 1.5x for the series pair
XNGS2 NGS ENS VSS VSS sg13_lv_nmos w=3u l=0.13u $ NAND stack, static input
XPGS3 GS GSB VDD VDD sg13_lv_pmos w=4u l=0.13u $ 8 latch clock gates, about 6 fF
XNGS3 GS GSB VSS VSS sg13_lv_nmos w=2u l=0.13u $ 8 latch clock gates

* fine gate, LOAD taken while CLK360 is low
XPC C360B CLK360 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ enable latch clock only, light on CLK360
XNC C360B CLK360 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ enable latch clock only
XPEF1 PEF1 LOAD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPES1
XPEF2 XEF CLK360 PEF1 VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPES2
XNEF2 XEF C360B NEF1 VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XNES2
XNEF1 NEF1 LOAD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XNES1
XPEF3 ENF XEF VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPES3
XNEF3 ENF XEF VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XNES3
XPEF4 PEF4 ENF VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPES4
XPEF5 XEF C360B PEF4 VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPES5
XNEF5 XEF CLK360 NEF4 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNES5
XNEF4 NEF4 ENF VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNES4
XPGF1 GFB CLK360 VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND, 10 latch clock gates on GFB
XPGF2 GFB ENF VDD VDD sg13_lv_pmos w=1u l=0.13u $ NAND, static input
XNGF1 GFB CLK360 NGF VSS sg13_lv_nmos w=1.5u l=0.13u $ NAND stack, 1.5x for the series pair
XNGF2 NGF ENF VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ NAND stack, static input
XPGF3 GF GFB VDD VDD sg13_lv_pmos w=2u l=0.13u $ 10 latch clock gates, about 8 fF
XNGF3 GF GFB VSS VSS sg13_lv_nmos w=1u l=0.13u $ 10 latch clock gates

* fine register
XPF01 PF01 FN0 VDD VDD sg13_lv_pmos w=2u l=0.13u $ clocked input, 2+2 um stack drives 4 fF in 35 ps
XPF02 MF0 GFB PF01 VDD sg13_lv_pmos w=2u l=0.13u $ clocked input
XNF02 MF0 GF NF01 VSS sg13_lv_nmos w=1u l=0.13u $ clocked input
XNF01 NF01 FN0 VSS VSS sg13_lv_nmos w=1u l=0.13u $ clocked input
XPF03 F0 MF0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ 5 fF load at fanout 4
XNF03 F0 MF0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ 5 fF load
XPF04 PF04 F0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, only holds the node
XPF05 MF0 GF PF04 VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper clock
XNF05 MF0 GFB NF04 VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper clock
XNF04 NF04 F0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, only holds the node
XPF11 PF11 FN1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPF01
XPF12 MF1 GFB PF11 VDD sg13_lv_pmos w=2u l=0.13u $ same as XPF02
XNF12 MF1 GF NF11 VSS sg13_lv_nmos w=1u l=0.13u $ same as XNF02
XNF11 NF11 FN1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNF01
XPF13 F1 MF1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XPF03
XNF13 F1 MF1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XNF03
XPF14 PF14 F1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPF04
XPF15 MF1 GF PF14 VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPF05
XNF15 MF1 GFB NF14 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNF05
XNF14 NF14 F1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNF04
XPF21 PF21 FN2 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPF01
XPF22 MF2 GFB PF21 VDD sg13_lv_pmos w=2u l=0.13u $ same as XPF02
XNF22 MF2 GF NF21 VSS sg13_lv_nmos w=1u l=0.13u $ same as XNF02
XNF21 NF21 FN2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNF01
XPF23 F2 MF2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XPF03
XNF23 F2 MF2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XNF03
XPF24 PF24 F2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPF04
XPF25 MF2 GF PF24 VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPF05
XNF25 MF2 GFB NF24 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNF05
XNF24 NF24 F2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNF04
XPF31 PF31 FN3 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPF01
XPF32 MF3 GFB PF31 VDD sg13_lv_pmos w=2u l=0.13u $ same as XPF02
XNF32 MF3 GF NF31 VSS sg13_lv_nmos w=1u l=0.13u $ same as XNF02
XNF31 NF31 FN3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNF01
XPF33 F3 MF3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XPF03
XNF33 F3 MF3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XNF03
XPF34 PF34 F3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPF04
XPF35 MF3 GF PF34 VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPF05
XNF35 MF3 GFB NF34 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNF05
XNF34 NF34 F3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNF04
XPF41 PF41 FN4 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPF01
XPF42 MF4 GFB PF41 VDD sg13_lv_pmos w=2u l=0.13u $ same as XPF02
XNF42 MF4 GF NF41 VSS sg13_lv_nmos w=1u l=0.13u $ same as XNF02
XNF41 NF41 FN4 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNF01
XPF43 F4 MF4 VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XPF03
XNF43 F4 MF4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XNF03
XPF44 PF44 F4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPF04
XPF45 MF4 GF PF44 VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPF05
XNF45 MF4 GFB NF44 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNF05
XNF44 NF44 F4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNF04

* select register
XPS01 PS01 SN0 VDD VDD sg13_lv_pmos w=2u l=0.13u $ clocked input, 2+2 um stack drives 4 fF in 35 ps
XPS02 MS0 GSB PS01 VDD sg13_lv_pmos w=2u l=0.13u $ clocked input
XNS02 MS0 GS NS01 VSS sg13_lv_nmos w=1u l=0.13u $ clocked input
XNS01 NS01 SN0 VSS VSS sg13_lv_nmos w=1u l=0.13u $ clocked input
XPS03 S0 MS0 VDD VDD sg13_lv_pmos w=2u l=0.13u $ 10 fF load at fanout 4
XNS03 S0 MS0 VSS VSS sg13_lv_nmos w=1u l=0.13u $ 10 fF load
XPS04 PS04 S0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, only holds the node
XPS05 MS0 GS PS04 VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper clock
XNS05 MS0 GSB NS04 VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper clock
XNS04 NS04 S0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, only holds the node
XPS11 PS11 SN1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPS01
XPS12 MS1 GSB PS11 VDD sg13_lv_pmos w=2u l=0.13u $ same as XPS02
XNS12 MS1 GS NS11 VSS sg13_lv_nmos w=1u l=0.13u $ same as XNS02
XNS11 NS11 SN1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNS01
XPS13 S1 MS1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPS03
XNS13 S1 MS1 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNS03
XPS14 PS14 S1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPS04
XPS15 MS1 GS PS14 VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPS05
XNS15 MS1 GSB NS14 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNS05
XNS14 NS14 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNS04
XPS21 PS21 SN2 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPS01
XPS22 MS2 GSB PS21 VDD sg13_lv_pmos w=2u l=0.13u $ same as XPS02
XNS22 MS2 GS NS21 VSS sg13_lv_nmos w=1u l=0.13u $ same as XNS02
XNS21 NS21 SN2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNS01
XPS23 S2 MS2 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPS03
XNS23 S2 MS2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNS03
XPS24 PS24 S2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPS04
XPS25 MS2 GS PS24 VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPS05
XNS25 MS2 GSB NS24 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNS05
XNS24 NS24 S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNS04
XPS31 PS31 SN3 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPS01
XPS32 MS3 GSB PS31 VDD sg13_lv_pmos w=2u l=0.13u $ same as XPS02
XNS32 MS3 GS NS31 VSS sg13_lv_nmos w=1u l=0.13u $ same as XNS02
XNS31 NS31 SN3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNS01
XPS33 S3 MS3 VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPS03
XNS33 S3 MS3 VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XNS03
XPS34 PS34 S3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPS04
XPS35 MS3 GS PS34 VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPS05
XNS35 MS3 GSB NS34 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNS05
XNS34 NS34 S3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNS04
.ends
