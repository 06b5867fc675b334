* bbpd: StrongARM bang-bang phase detector
.subckt bbpd CLK D EARLY VDD VSS

* input buffers
* D and CLK each pass two inverters into the sense amplifier, which then sees a race of two
* equal edges rather than a level, so its own speed sets no offset. L is 0.18 um here because
* the kit's 2 nm length mismatch moves a 0.13 um pmos by 2.6% and a 0.18 um one by 1%.
XPD1 DB D VDD VDD sg13_lv_pmos w=1u l=0.18u $ only the falling D edge, kept small to spare CLK360
XND1 DB D VSS VSS sg13_lv_nmos w=4u l=0.18u $ sharp DB so XND2 contention adds little mismatch
XPD2 DI DB VDD VDD sg13_lv_pmos w=6u l=0.18u $ rising DI edge, 2.1 mV Vt sigma
XND2 DI DB VSS VSS sg13_lv_nmos w=2u l=0.18u $ weak against XPD2 on the rising edge
XPC1 CLKB CLK VDD VDD sg13_lv_pmos w=1.4u l=0.18u $ also clocks the flip-flop on the falling CLK edge
XNC1 CLKB CLK VSS VSS sg13_lv_nmos w=5.5u l=0.18u $ 1.4x XND1 for the flip-flop clock pin, offset -0.1 ps at tt
XPC2 CI CLKB VDD VDD sg13_lv_pmos w=6u l=0.18u $ same as XPD2
XNC2 CI CLKB VSS VSS sg13_lv_nmos w=2u l=0.18u $ same as XND2

* sense amplifier
XNT TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u $ on before DI and CI move, about 50 ps after CLK
XND SD DI TAIL VSS sg13_lv_nmos w=4u l=0.26u $ input pair, 3.8 mV Vt sigma against 30 mV/ps edges
XNR SR CI TAIL VSS sg13_lv_nmos w=4u l=0.26u $ input pair, equal to XND
XNLD ON OP SD VSS sg13_lv_nmos w=2u l=0.26u $ latch, long for matching, it has half a period to resolve
XNLR OP ON SR VSS sg13_lv_nmos w=2u l=0.26u $ latch, equal to XNLD
XPLD ON OP VDD VDD sg13_lv_pmos w=3u l=0.26u $ latch, long for matching
XPLR OP ON VDD VDD sg13_lv_pmos w=3u l=0.26u $ latch, equal to XPLD
XPOD ON CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ precharge, well inside an 830 ps low phase
XPOR OP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ precharge, equal to XPOD
XPSD SD CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ clears the inner node, no memory of the last decision
XPSR SR CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ clears the inner node, equal to XPSD

* DC paths in the held states
* With CLK high and D held low, SD would sit between XND, XNLD and XPSD, all off, and ON could
* rest low on it. XPKD holds SD at VDD while DI is low and is off once DI is high, so it never
* meets a path to VSS and draws no static current. Gated from ON and OP it would load the latch.
* XPKT pulls TAIL toward VSS while CLK is low. A bleed that stayed on with CLK high cost the
* whole core its operating point at ss_cold, where CLK and D rest high.
XPKD SD DI VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum gate, adds 0.02 um2 to DI
XPKR SR CI VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ equal to XPKD
XPKT TAIL CLK VSS VDD sg13_lv_pmos w=0.15u l=0.13u $ TAIL while CLK is low, off with XNT on

* hold latch
* ON and OP drive the grounded transistor of each NAND. On the upper one the gate load would
* depend on the held state and give the detector about 3 ps of hysteresis.
XPQ1 Q ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum load on the sense node
XPQ2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ static, no speed need
XNQ1 Q QB NQ VSS sg13_lv_nmos w=0.5u l=0.13u $ static, no speed need
XNQ2 NQ ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum load on the sense node
XPB1 QB OP VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPQ1
XPB2 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XPQ2
XNB1 QB Q NB VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XNQ1
XNB2 NB OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XNQ2

* output register on the falling edge of CLK
XFF EARLY CLKB Q VDD VDD VSS sg13g2_dfrbpq_1
.ends
