* dline: sixteen delay stages, band decoder and end load
.subckt dline IN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 B0 B1 B2 VDD VSS

* band decoder, loads on in bands 1 3 (L0), 2 3 6 (L1), 4 7 (L2), 5 6 7 (L3)
XDA L0 B2 B0 VDD VSS sg13g2_nor2b_1 $ minimum drive, static code
XDNB1 NB1 B1 VDD VSS sg13g2_inv_1 $ minimum drive, static code
XDB L1 B2 B0 NB1 VDD VSS sg13g2_a21oi_1 $ minimum drive, static code
XDND ND B1 B0 B2 VDD VSS sg13g2_o21ai_1 $ minimum drive, static code
XDD L3 ND VDD VSS sg13g2_inv_1 $ minimum drive, static code
XDNB2 NB2 B2 VDD VSS sg13g2_inv_1 $ minimum drive, static code
XDX X01 B1 B0 VDD VSS sg13g2_xor2_1 $ minimum drive, static code
XDC L2 NB2 X01 VDD VSS sg13g2_nor2_1 $ minimum drive, static code

* select wires along the line
XWL0 L0 VSS cparasitic c=64f $ 320 um at 0.2 fF/um
XWL1 L1 VSS cparasitic c=64f $ 320 um at 0.2 fF/um
XWL2 L2 VSS cparasitic c=64f $ 320 um at 0.2 fF/um
XWL3 L3 VSS cparasitic c=64f $ 320 um at 0.2 fF/um

* stages and tap wires
XS1 IN TAP1 L0 L1 L2 L3 VDD VSS dstage
XW1 TAP1 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS2 TAP1 TAP2 L0 L1 L2 L3 VDD VSS dstage
XW2 TAP2 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS3 TAP2 TAP3 L0 L1 L2 L3 VDD VSS dstage
XW3 TAP3 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS4 TAP3 TAP4 L0 L1 L2 L3 VDD VSS dstage
XW4 TAP4 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS5 TAP4 TAP5 L0 L1 L2 L3 VDD VSS dstage
XW5 TAP5 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS6 TAP5 TAP6 L0 L1 L2 L3 VDD VSS dstage
XW6 TAP6 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS7 TAP6 TAP7 L0 L1 L2 L3 VDD VSS dstage
XW7 TAP7 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS8 TAP7 TAP8 L0 L1 L2 L3 VDD VSS dstage
XW8 TAP8 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS9 TAP8 TAP9 L0 L1 L2 L3 VDD VSS dstage
XW9 TAP9 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS10 TAP9 TAP10 L0 L1 L2 L3 VDD VSS dstage
XW10 TAP10 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS11 TAP10 TAP11 L0 L1 L2 L3 VDD VSS dstage
XW11 TAP11 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS12 TAP11 TAP12 L0 L1 L2 L3 VDD VSS dstage
XW12 TAP12 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS13 TAP12 TAP13 L0 L1 L2 L3 VDD VSS dstage
XW13 TAP13 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS14 TAP13 TAP14 L0 L1 L2 L3 VDD VSS dstage
XW14 TAP14 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS15 TAP14 TAP15 L0 L1 L2 L3 VDD VSS dstage
XW15 TAP15 VSS cparasitic c=4f $ 20 um at 0.2 fF/um
XS16 TAP15 TAP16 L0 L1 L2 L3 VDD VSS dstage
XW16 TAP16 VSS cparasitic c=4f $ 20 um at 0.2 fF/um

* end load, a copy of the stage input so that stage 16 drives what the others drive
XEP EMID TAP16 VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ same as dstage XP1
XEN EMID TAP16 VSS VSS sg13_lv_nmos w=0.82u l=0.13u $ same as dstage XN1
.ends
