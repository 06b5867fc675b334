* retime: apply-request synchroniser and code registers
.subckt retime APPLY_REQ FN0 FN1 FN2 FN3 FN4 SN0 SN1 SN2 SN3 CLK360 MUXOUT F0 F1 F2 F3 F4
+ K0 K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 G0 G1 G2 G3 VDD VSS

* select clock, MUXOUT falling edge delayed by d_s
* d_s is a single inverter. The kit clock gate and latch take 310 ps from clock to output at tt
* and 1.4 times that at ss, which puts t_s at ss and 600 MHz past its 648 ps limit even with
* no d_s at all. Both code registers therefore use the faster gate and latches below.
XPS CLK_S MUXOUT VDD VDD sg13_lv_pmos w=2u l=0.13u $ select gate, enable latch and the flip-flop clock buffer
XNS CLK_S MUXOUT VSS VSS sg13_lv_nmos w=1u l=0.13u $ 2:1, light on MUXOUT

* toggle synchroniser and load flag
* The flip-flops hang off a buffer to keep CLK_S light. LOAD still settles half a period
* before the enable latch opens.
XPB1 CLKB CLK_S VDD VDD sg13_lv_pmos w=1u l=0.13u $ buffer input, light on CLK_S
XNB1 CLKB CLK_S VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ 2:1
XPB2 CLK_F CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u $ three flip-flop clocks and the stall check
XNB2 CLK_F CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u $ 2:1
XF1 SYNC1 CLK_F APPLY_REQ VDD VDD VSS sg13g2_dfrbpq_1
XF2 SYNC2 CLK_F SYNC1 VDD VDD VSS sg13g2_dfrbpq_1
XF3 SYNC3 CLK_F SYNC2 VDD VDD VSS sg13g2_dfrbpq_1
XL LOAD SYNC2 SYNC3 VDD VSS sg13g2_xor2_1

* select gate
* LOAD is taken while CLK_S is low, so only the CLK_S edge after the flag opens the latches.
* DEAD also holds them open, see the stalled select clock below.
XPES1 PES1 LOAD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ enable latch, no speed need
XPES2 XES CLK_S PES1 VDD sg13_lv_pmos w=0.5u l=0.13u $ enable latch clock
XNES2 XES MUXOUT NES1 VSS sg13_lv_nmos w=0.5u l=0.13u $ enable latch clock
XNES1 NES1 LOAD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ enable latch, no speed need
XPES3 ENS XES VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ one AOI input and the keeper
XNES3 ENS XES VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ one AOI input and the keeper
XPES4 PES4 ENS VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, only holds the node
XPES5 XES MUXOUT PES4 VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper clock
XNES5 XES CLK_S NES4 VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper clock
XNES4 NES4 ENS VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, only holds the node
XPGS1 PGS CLK_S VDD VDD sg13_lv_pmos w=2u l=0.13u $ AOI21, its rising output only closes the latches
XPGS2 PGS ENS VDD VDD sg13_lv_pmos w=2u l=0.13u $ AOI21, static input
XPGS0 GSN DEAD PGS VDD sg13_lv_pmos w=2u l=0.13u $ AOI21, static input
XNGS1 GSN CLK_S NGS VSS sg13_lv_nmos w=4u l=0.13u $ AOI21 stack, 1.5x for the series pair
XNGS2 NGS ENS VSS VSS sg13_lv_nmos w=4u l=0.13u $ AOI21 stack, static input
XNGS0 GSN DEAD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ opens the latches while DEAD is high, no speed need
XPGS3 GS GSN VDD VDD sg13_lv_pmos w=14u l=0.13u $ 40 latch clock gates, about 50 fF
XNGS3 GS GSN VSS VSS sg13_lv_nmos w=7u l=0.13u $ 2:1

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

* select decode
* SN is held from its APPLY_REQ toggle until the next one, two logic cycles later, and the
* latches open two CLK_S edges after the toggle, so this decode is never in the timed path.
XPSB0 SB0 SN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter, settles well before the latches open
XNSB0 SB0 SN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter
XPSB1 SB1 SN1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPSB0
XNSB1 SB1 SN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNSB0
XPSB2 SB2 SN2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPSB0
XNSB2 SB2 SN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNSB0
XPSB3 SB3 SN3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPSB0
XNSB3 SB3 SN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNSB0
XPE0A EL0 SB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ NAND2, active-low two-bit decode, minimum size
XPE0B EL0 SB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ NAND2
XNE0A EL0 SB0 NE0 VSS sg13_lv_nmos w=0.3u l=0.13u $ NAND2 stack
XNE0B NE0 SB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NAND2 stack
XPE1A EL1 SN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0A
XPE1B EL1 SB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0B
XNE1A EL1 SN0 NE1 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0A
XNE1B NE1 SB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0B
XPE2A EL2 SB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0A
XPE2B EL2 SN1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0B
XNE2A EL2 SB0 NE2 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0A
XNE2B NE2 SN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0B
XPE3A EL3 SN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0A
XPE3B EL3 SN1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0B
XNE3A EL3 SN0 NE3 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0A
XNE3B NE3 SN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0B
XPH0A HL0 SB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0A
XPH0B HL0 SB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0B
XNH0A HL0 SB2 NH0 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0A
XNH0B NH0 SB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0B
XPH1A HL1 SN2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0A
XPH1B HL1 SB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0B
XNH1A HL1 SN2 NH1 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0A
XNH1B NH1 SB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0B
XPH2A HL2 SB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0A
XPH2B HL2 SN3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0B
XNH2A HL2 SB2 NH2 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0A
XNH2B NH2 SN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0B
XPH3A HL3 SN2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0A
XPH3B HL3 SN3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPE0B
XNH3A HL3 SN2 NH3 VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0A
XNH3B NH3 SN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XNE0B
XPDG0 DG0 HL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ group data, active high
XNDG0 DG0 HL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter
XPDG1 DG1 HL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPDG0
XNDG1 DG1 HL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDG0
XPDG2 DG2 HL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPDG0
XNDG2 DG2 HL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDG0
XPDG3 DG3 HL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPDG0
XNDG3 DG3 HL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDG0
XPDK0A PDK0 EL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NOR2, leaf data, minimum size
XPDK0B DK0 HL0 PDK0 VDD sg13_lv_pmos w=0.6u l=0.13u $ NOR2 series pair
XNDK0A DK0 EL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ NOR2
XNDK0B DK0 HL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ NOR2
XPDK1A PDK1 EL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK1B DK1 HL0 PDK1 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK1A DK1 EL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK1B DK1 HL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK2A PDK2 EL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK2B DK2 HL0 PDK2 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK2A DK2 EL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK2B DK2 HL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK3A PDK3 EL3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK3B DK3 HL0 PDK3 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK3A DK3 EL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK3B DK3 HL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK4A PDK4 EL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK4B DK4 HL1 PDK4 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK4A DK4 EL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK4B DK4 HL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK5A PDK5 EL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK5B DK5 HL1 PDK5 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK5A DK5 EL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK5B DK5 HL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK6A PDK6 EL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK6B DK6 HL1 PDK6 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK6A DK6 EL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK6B DK6 HL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK7A PDK7 EL3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK7B DK7 HL1 PDK7 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK7A DK7 EL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK7B DK7 HL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK8A PDK8 EL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK8B DK8 HL2 PDK8 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK8A DK8 EL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK8B DK8 HL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK9A PDK9 EL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK9B DK9 HL2 PDK9 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK9A DK9 EL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK9B DK9 HL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK10A PDK10 EL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK10B DK10 HL2 PDK10 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK10A DK10 EL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK10B DK10 HL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK11A PDK11 EL3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK11B DK11 HL2 PDK11 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK11A DK11 EL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK11B DK11 HL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK12A PDK12 EL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK12B DK12 HL3 PDK12 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK12A DK12 EL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK12B DK12 HL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK13A PDK13 EL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK13B DK13 HL3 PDK13 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK13A DK13 EL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK13B DK13 HL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK14A PDK14 EL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK14B DK14 HL3 PDK14 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK14A DK14 EL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK14B DK14 HL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B
XPDK15A PDK15 EL3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0A
XPDK15B DK15 HL3 PDK15 VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XPDK0B
XNDK15A DK15 EL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0A
XNDK15B DK15 HL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNDK0B

* select register, one latch a leaf enable and a group enable
* True single-phase latches on GS alone, so no complement clock trails it. X is precharged
* while GS is low, an enable falls one stage after GS and rises two stages after it, and no
* gate follows the latch. Only the output is held by a keeper. X is held low by its own
* weak pull-down while the enable is high.
XPK0_1 K0X DK0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ precharges X, D settles two periods ahead
XNK0_1 K0X GS K0N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ clocked discharge of X
XNK0_2 K0N1 DK0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ 0.8+0.8 um stack pulls X down in one stage
XPK0_2 K0 K0X VDD VDD sg13_lv_pmos w=2u l=0.13u $ rising enable, wire and a leaf or a group, about 9 fF
XNK0_3 K0 GS K0N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ clocked pull-down of the enable
XNK0_4 K0N3 K0X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ 1.2+1.2 um stack for the falling enable
XPK0_5 K0B K0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper inverter
XNK0_5 K0B K0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper inverter
XPK0_6 K0 K0B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ weak feedback, long so that both stacks win
XNK0_6 K0 K0B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ weak feedback
XNK0_7 K0X K0 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ weak hold of X low, loses to XPK0_1
XPK1_1 K1X DK1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK1_1 K1X GS K1N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK1_2 K1N1 DK1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK1_2 K1 K1X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK1_3 K1 GS K1N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK1_4 K1N3 K1X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK1_5 K1B K1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK1_5 K1B K1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK1_6 K1 K1B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK1_6 K1 K1B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK1_7 K1X K1 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK2_1 K2X DK2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK2_1 K2X GS K2N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK2_2 K2N1 DK2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK2_2 K2 K2X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK2_3 K2 GS K2N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK2_4 K2N3 K2X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK2_5 K2B K2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK2_5 K2B K2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK2_6 K2 K2B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK2_6 K2 K2B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK2_7 K2X K2 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK3_1 K3X DK3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK3_1 K3X GS K3N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK3_2 K3N1 DK3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK3_2 K3 K3X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK3_3 K3 GS K3N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK3_4 K3N3 K3X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK3_5 K3B K3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK3_5 K3B K3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK3_6 K3 K3B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK3_6 K3 K3B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK3_7 K3X K3 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK4_1 K4X DK4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK4_1 K4X GS K4N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK4_2 K4N1 DK4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK4_2 K4 K4X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK4_3 K4 GS K4N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK4_4 K4N3 K4X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK4_5 K4B K4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK4_5 K4B K4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK4_6 K4 K4B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK4_6 K4 K4B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK4_7 K4X K4 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK5_1 K5X DK5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK5_1 K5X GS K5N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK5_2 K5N1 DK5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK5_2 K5 K5X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK5_3 K5 GS K5N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK5_4 K5N3 K5X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK5_5 K5B K5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK5_5 K5B K5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK5_6 K5 K5B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK5_6 K5 K5B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK5_7 K5X K5 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK6_1 K6X DK6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK6_1 K6X GS K6N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK6_2 K6N1 DK6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK6_2 K6 K6X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK6_3 K6 GS K6N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK6_4 K6N3 K6X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK6_5 K6B K6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK6_5 K6B K6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK6_6 K6 K6B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK6_6 K6 K6B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK6_7 K6X K6 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK7_1 K7X DK7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK7_1 K7X GS K7N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK7_2 K7N1 DK7 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK7_2 K7 K7X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK7_3 K7 GS K7N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK7_4 K7N3 K7X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK7_5 K7B K7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK7_5 K7B K7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK7_6 K7 K7B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK7_6 K7 K7B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK7_7 K7X K7 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK8_1 K8X DK8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK8_1 K8X GS K8N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK8_2 K8N1 DK8 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK8_2 K8 K8X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK8_3 K8 GS K8N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK8_4 K8N3 K8X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK8_5 K8B K8 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK8_5 K8B K8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK8_6 K8 K8B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK8_6 K8 K8B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK8_7 K8X K8 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK9_1 K9X DK9 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK9_1 K9X GS K9N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK9_2 K9N1 DK9 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK9_2 K9 K9X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK9_3 K9 GS K9N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK9_4 K9N3 K9X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK9_5 K9B K9 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK9_5 K9B K9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK9_6 K9 K9B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK9_6 K9 K9B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK9_7 K9X K9 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK10_1 K10X DK10 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK10_1 K10X GS K10N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK10_2 K10N1 DK10 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK10_2 K10 K10X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK10_3 K10 GS K10N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK10_4 K10N3 K10X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK10_5 K10B K10 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK10_5 K10B K10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK10_6 K10 K10B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK10_6 K10 K10B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK10_7 K10X K10 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK11_1 K11X DK11 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK11_1 K11X GS K11N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK11_2 K11N1 DK11 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK11_2 K11 K11X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK11_3 K11 GS K11N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK11_4 K11N3 K11X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK11_5 K11B K11 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK11_5 K11B K11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK11_6 K11 K11B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK11_6 K11 K11B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK11_7 K11X K11 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK12_1 K12X DK12 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK12_1 K12X GS K12N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK12_2 K12N1 DK12 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK12_2 K12 K12X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK12_3 K12 GS K12N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK12_4 K12N3 K12X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK12_5 K12B K12 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK12_5 K12B K12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK12_6 K12 K12B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK12_6 K12 K12B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK12_7 K12X K12 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK13_1 K13X DK13 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK13_1 K13X GS K13N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK13_2 K13N1 DK13 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK13_2 K13 K13X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK13_3 K13 GS K13N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK13_4 K13N3 K13X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK13_5 K13B K13 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK13_5 K13B K13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK13_6 K13 K13B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK13_6 K13 K13B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK13_7 K13X K13 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK14_1 K14X DK14 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK14_1 K14X GS K14N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK14_2 K14N1 DK14 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK14_2 K14 K14X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK14_3 K14 GS K14N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK14_4 K14N3 K14X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK14_5 K14B K14 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK14_5 K14B K14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK14_6 K14 K14B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK14_6 K14 K14B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK14_7 K14X K14 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPK15_1 K15X DK15 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNK15_1 K15X GS K15N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNK15_2 K15N1 DK15 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPK15_2 K15 K15X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNK15_3 K15 GS K15N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNK15_4 K15N3 K15X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPK15_5 K15B K15 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNK15_5 K15B K15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPK15_6 K15 K15B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNK15_6 K15 K15B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNK15_7 K15X K15 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPG0_1 G0X DG0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNG0_1 G0X GS G0N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNG0_2 G0N1 DG0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPG0_2 G0 G0X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNG0_3 G0 GS G0N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNG0_4 G0N3 G0X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPG0_5 G0B G0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNG0_5 G0B G0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPG0_6 G0 G0B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNG0_6 G0 G0B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNG0_7 G0X G0 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPG1_1 G1X DG1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNG1_1 G1X GS G1N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNG1_2 G1N1 DG1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPG1_2 G1 G1X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNG1_3 G1 GS G1N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNG1_4 G1N3 G1X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPG1_5 G1B G1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNG1_5 G1B G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPG1_6 G1 G1B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNG1_6 G1 G1B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNG1_7 G1X G1 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPG2_1 G2X DG2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNG2_1 G2X GS G2N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNG2_2 G2N1 DG2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPG2_2 G2 G2X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNG2_3 G2 GS G2N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNG2_4 G2N3 G2X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPG2_5 G2B G2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNG2_5 G2B G2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPG2_6 G2 G2B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNG2_6 G2 G2B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNG2_7 G2X G2 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7
XPG3_1 G3X DG3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPK0_1
XNG3_1 G3X GS G3N1 VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_1
XNG3_2 G3N1 DG3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as XNK0_2
XPG3_2 G3 G3X VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XPK0_2
XNG3_3 G3 GS G3N3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_3
XNG3_4 G3N3 G3X VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XNK0_4
XPG3_5 G3B G3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XPK0_5
XNG3_5 G3B G3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XNK0_5
XPG3_6 G3 G3B VDD VDD sg13_lv_pmos w=0.3u l=0.4u $ same as XPK0_6
XNG3_6 G3 G3B VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_6
XNG3_7 G3X G3 VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ same as XNK0_7

* stalled select clock
* The select latches have no reset, so they may power up with no leaf or several enabled.
* MUXOUT and CLK_S can then stop, and no load would ever clear that. Every rising CLK_F edge
* fills LIVE through a coupled pulse, and a weak NMOS bleeds it in 13 to 37 ns, so DEAD
* rises only when the clock has stopped. It then holds the latches open on the decoded SN
* until edges return.
* LIVE rests at VSS, the level gmin stepping pulls it toward, so DEAD is high at any
* operating point and the solver never goes round the loop through the latches and mux16.
XCW1 CLK_F PULSE cap_cmim w=2.5u l=2.5u $ about 10 fF, couples each CLK_F edge onto PULSE
XNW1 PULSE VDD VSS VSS sg13_lv_nmos w=0.15u l=2u $ bleeds PULSE back to VSS within a period
XPWP PULSEB PULSE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ low threshold, so the fill stays on through the pulse
XNWP PULSEB PULSE VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ low threshold
XPWF LIVE PULSEB VDD VDD sg13_lv_pmos w=1u l=0.13u $ fills LIVE to VDD in one pulse
XNWB LIVE VDD VSS VSS sg13_lv_nmos w=0.15u l=24u $ weak bleed, sets the stall time with XCW
XCW LIVE VSS cap_cmim w=4u l=4u $ about 25 fF
XPWD DEAD LIVE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ one AOI input
XNWD DEAD LIVE VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ one AOI input
.ends
