* fine: one load-tuned inverter for each CLK360 edge, joined by a set-reset stage
.subckt fine IN VFINE OUT VDD VSS

* phase splitter
* INB and XD fall on the rising and the falling IN edge, each from a matched inverter whose input rises,
* so both tuned stages start from the same edge shape.
XIP INB IN VDD VDD sg13_lv_pmos w=3u l=0.13u ; drives a tuned stage's 7.5 um of gate, FO2 in the delay table
XIN INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u ; 2:1
XXP X IN VDD VDD sg13_lv_pmos w=2u l=0.13u ; X only feeds XD, FO2
XXN X IN VSS VSS sg13_lv_nmos w=1.4u l=0.13u ; 2:1, 6.6 um on MUXOUT in all with INB
XDP XD X VDD VDD sg13_lv_pmos w=5u l=0.13u ; same as XIP
XDN XD X VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; same as XIN

* tuned stage A, sets the falling edge
XPA RA XD VDD VDD sg13_lv_pmos w=4u l=0.13u ; switch in series with XRA, under a fifth of its resistance at ss
XRA RA A VSS rppd w=0.5u l=5u b=0 ; 2.6 kohm sets the ramp, so the gain spreads with rppd rather than with the PMOS
XNA A IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; untimed falling edge
XSA A VFINE CA VSS sg13_lv_nmos w=12u l=0.3u ng=4 ; long channel for a lower threshold, 0.24 V at 1 uA/um against 0.38 V at 0.13 um
XCA VDD CA VDD VDD sg13_lv_pmos w=20u l=3.5u ; gate-oxide load, inverted over the whole CA swing
XQA CA XD VSS VSS sg13_lv_nmos w=4u l=0.13u ; empties CA while A is low, so no edge remembers the last code

* tuned stage B, sets the rising edge, same as A
XPB RB INB VDD VDD sg13_lv_pmos w=4u l=0.13u
XRB RB B VSS rppd w=0.5u l=5u b=0
XNB B X VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XSB B VFINE CB VSS sg13_lv_nmos w=12u l=0.3u ng=4
XCB VDD CB VDD VDD sg13_lv_pmos w=20u l=3.5u
XQB CB INB VSS VSS sg13_lv_nmos w=4u l=0.13u

* set and reset
* XBN and XYN read B and A alike: same width, same load and keeper on BB and Y, and no pull-up
* fighting either while its tuned node rises.
XBN BB B VSS VSS sg13_lv_nmos w=2u l=0.13u ; reads B, about 8 fF on BB
XBP BB IN VDD VDD sg13_lv_pmos w=1u l=0.13u ; restores BB while IN is low
XYN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ; reads A, same as XBN
XYP Y BB VDD VDD sg13_lv_pmos w=2u l=0.13u ; sets Y once BB falls
XDBN VSS BB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; dummy gate, BB sees Y1's load
XDBP VDD BB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ; dummy gate, with XYP makes up Y1's PMOS

* keepers
* BB and Y float between an IN edge and the tuned edge that follows it, up to 600 ps at ss.
XKBP KBB BB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XKBN KBB BB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XFBP BB KBB VDD VDD sg13_lv_pmos w=0.6u l=0.26u ; weak, long channel
XFBN BB KBB VSS VSS sg13_lv_nmos w=0.3u l=0.26u ; weak, long channel
XKYP KY Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XKYN KY Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XFYP Y KY VDD VDD sg13_lv_pmos w=0.6u l=0.26u
XFYN Y KY VSS VSS sg13_lv_nmos w=0.3u l=0.26u

* output buffer
XY1P Y1 Y VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; FO3 into the output inverter
XY1N Y1 Y VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; 2:1
XOP OUT Y1 VDD VDD sg13_lv_pmos w=7u l=0.13u ; CLK360 load about 40 fF, FO3
XON OUT Y1 VSS VSS sg13_lv_nmos w=3.5u l=0.13u ; 2:1 for equal CLK360 edges
.ends fine
