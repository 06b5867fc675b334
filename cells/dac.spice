* dac: current-steering cells into a resistor on a replica-referenced foot
.subckt dac F0 F1 F2 F3 F4 VFINE VDD VSS

* code buffers, both polarities
* The five buffers are alike, so the bits reach the cells close together at the mid-scale carry,
* although bit 4's switches are eight times as wide as bit 0's and F0 and F1 also drive the grading gates.
XBN0 F0B F0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; at most 4 um of switch gate on each polarity
XBP0 F0B F0 VDD VDD sg13_lv_pmos w=1u l=0.13u ; 2:1
XCN0 F0T F0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCP0 F0T F0B VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN1 F1B F1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP1 F1B F1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XCN1 F1T F1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCP1 F1T F1B VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN2 F2B F2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP2 F2B F2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XCN2 F2T F2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCP2 F2T F2B VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN3 F3B F3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP3 F3B F3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XCN3 F3T F3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCP3 F3T F3B VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN4 F4B F4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP4 F4B F4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XCN4 F4T F4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCP4 F4T F4B VDD VDD sg13_lv_pmos w=1u l=0.13u

* grading of the lowest codes
* The fine delay still rises slowly with VFINE just above the switch's threshold, so the first four
* codes get half a unit more each: extra current 0.5 min(code, 4) units. LOWB is high below code 4.
XLP2 LOW1 F2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; three-input NOR, stacked PMOS three times as wide
XLP3 LOW2 F3 LOW1 VDD sg13_lv_pmos w=1.5u l=0.13u
XLP4 LOWB F4 LOW2 VDD sg13_lv_pmos w=1.5u l=0.13u
XLN2 LOWB F2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLN3 LOWB F3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLN4 LOWB F4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLHN LOWT LOWB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLHP LOWT LOWB VDD VDD sg13_lv_pmos w=1u l=0.13u
XE1P1 E1B F1T VDD VDD sg13_lv_pmos w=1u l=0.13u ; NAND of F1 and LOWB, low at codes 2 and 3
XE1P2 E1B LOWB VDD VDD sg13_lv_pmos w=1u l=0.13u
XE1N1 E1B F1T E1M VSS sg13_lv_nmos w=1u l=0.13u
XE1N2 E1M LOWB VSS VSS sg13_lv_nmos w=1u l=0.13u
XE1HN E1T E1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XE1HP E1T E1B VDD VDD sg13_lv_pmos w=1u l=0.13u
XE0P1 E0B F0T VDD VDD sg13_lv_pmos w=1u l=0.13u ; NAND of F0 and LOWB, low at codes 1 and 3
XE0P2 E0B LOWB VDD VDD sg13_lv_pmos w=1u l=0.13u
XE0N1 E0B F0T E0M VSS sg13_lv_nmos w=1u l=0.13u
XE0N2 E0M LOWB VSS VSS sg13_lv_nmos w=1u l=0.13u
XE0HN E0T E0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XE0HP E0T E0B VDD VDD sg13_lv_pmos w=1u l=0.13u

* bias
* The span is a unit current times RL. The unit follows the on current of a PMOS like the fine cell's
* tuned pull-up, whose charging current sets the cell's delay per volt, so the range in ps holds over
* process, supply and temperature.
XPON NB VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; gate at VSS, as the pull-up's while it charges N2
XNB NB NB VSS VSS sg13_lv_nmos w=4u l=1u
XNM PB NB VSS VSS sg13_lv_nmos w=1.3u l=1u ; 12.5 uA into PB at tt
XPB PB PB VDD VDD sg13_lv_pmos w=3u l=1u ng=3 ; three unit fingers, so a unit is 4.1 uA at tt
XCB PB VDD cap_cmim w=37u l=37u ; 2 pF, holds PB while the cells switch, since PB alone took several cycles to recover

* cells, each steered to VFINE or straight to the foot, so the foot's current never changes
XU0 S0 PB VDD VDD sg13_lv_pmos w=1u l=1u ; 1 unit, and every cell of 1 um fingers so the weights hold
XV0 VFINE F0B S0 VDD sg13_lv_pmos w=0.5u l=0.13u
XW0 FOOT F0T S0 VDD sg13_lv_pmos w=0.5u l=0.13u
XU1 S1 PB VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ; 2 units
XV1 VFINE F1B S1 VDD sg13_lv_pmos w=0.5u l=0.13u
XW1 FOOT F1T S1 VDD sg13_lv_pmos w=0.5u l=0.13u
XU2 S2 PB VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ; 4 units
XV2 VFINE F2B S2 VDD sg13_lv_pmos w=1u l=0.13u
XW2 FOOT F2T S2 VDD sg13_lv_pmos w=1u l=0.13u
XU3 S3 PB VDD VDD sg13_lv_pmos w=8u l=1u ng=8 ; 8 units
XV3 VFINE F3B S3 VDD sg13_lv_pmos w=2u l=0.13u
XW3 FOOT F3T S3 VDD sg13_lv_pmos w=2u l=0.13u
XU4 S4 PB VDD VDD sg13_lv_pmos w=16u l=1u ng=16 ; 16 units
XV4 VFINE F4B S4 VDD sg13_lv_pmos w=4u l=0.13u ; switches grow with the current, so each drops about 0.1 V
XW4 FOOT F4T S4 VDD sg13_lv_pmos w=4u l=0.13u
XUE2 SE2 PB VDD VDD sg13_lv_pmos w=2u l=1u ng=2 ; 2 units from code 4 up
XVE2 VFINE LOWB SE2 VDD sg13_lv_pmos w=0.5u l=0.13u
XWE2 FOOT LOWT SE2 VDD sg13_lv_pmos w=0.5u l=0.13u
XUE1 SE1 PB VDD VDD sg13_lv_pmos w=1u l=1u ; 1 unit at codes 2 and 3
XVE1 VFINE E1B SE1 VDD sg13_lv_pmos w=0.5u l=0.13u
XWE1 FOOT E1T SE1 VDD sg13_lv_pmos w=0.5u l=0.13u
XUE0 SE0 PB VDD VDD sg13_lv_pmos w=1u l=2u ; about half a unit at codes 1 and 3, 2.2 uA at tt
XVE0 VFINE E0B SE0 VDD sg13_lv_pmos w=0.5u l=0.13u
XWE0 FOOT E0T SE0 VDD sg13_lv_pmos w=0.5u l=0.13u
XRL VFINE FOOT VSS rppd w=2u l=13.5u b=0 ; 1.75 kohm, 0.24 V over 33 units at tt, as low as the power allows

* foot
* XD1 copies the fine switch at 5.6 uA/um, which puts code 0 between 9 and 108 mV above the switch's
* threshold over the thirteen corners of the step tables. XD2 adds a copy of XM1's Vgs, and XM1 takes it
* off again with its source on the foot, so the foot sits at XD1's Vgs. XM1 and XM2 form a flipped
* follower, which sinks the cells' current at low impedance.
XIR G PB VDD VDD sg13_lv_pmos w=2.9u l=1u ; 9.5 uA down the replica stack at tt
XD2 G G H VSS sg13_lv_nmos w=2.7u l=0.13u ; copy of XM1 at about its density and source voltage
XD1 H H VSS VSS sg13_lv_nmos w=1.7u l=0.13u ; copy of the fine switch XS0, same length
XI1 X PB VDD VDD sg13_lv_pmos w=8.7u l=1u ; 31 uA at tt, so X slews fast enough after a full-scale step
XM1 X G FOOT VSS sg13_lv_nmos w=8u l=0.13u
XM2 FOOT X VSS VSS sg13_lv_nmos w=3u l=0.13u ; its gate X sits 0.22 V over the foot at tt, so XM1 stays saturated
XCG G VSS cap_cmim w=18u l=18u ; 0.5 pF, holds G while XM1's gate couples the foot's dip onto it
.ends dac
