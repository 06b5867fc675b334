# Design failures

Each entry gives what failed, why, and the fix. Figures are from schematic runs
at the corner named, except where an entry names the extracted blocks. Those of the loop, step, swap, line and model come from the
benches in `benches/`, and block figures from the decks in `benches/blocks/`
(`make cells`). The older entries on the line, the band check and the DAC quote
block testbenches that were run while those blocks were designed and were not
kept. Their figures have no deck in the repository.

## Delay line

**Band 0 too slow at ss.** The first stage sizing (0.5/1.0 um inverters with
wide load switches) gave 148 ps a stage at ss against the 120 ps that band 0
may take. The off-state switch drains and the tap load took most of it. Larger
inverters (0.82/1.6 and 1.2/2.4 um) and narrower switches on the small loads
brought it to 117 ps.

**Rise and fall apart at ss, band 7.** A stronger inner nMOS (0.9 um) made each
stage 41 ps slower on falling than on rising edges, and pulses nearly vanished
at TAP16. Returning to 0.82 um leaves 2% between the edges at every corner.

**Band check flip-flop holds its old state.** The kit flip-flop's slave kicks
back into its master, so near the threshold it keeps its previous output over a
23 to 55 ps window, more than the 0.01T (17 to 21 ps) the threshold allows. The
TAP16 sample now uses a pair of kit latches, whose sample point lies within
9 ps of TAP1.

**Slow first edges after rest.** A switched-off load capacitor clamps below
VSS on the first edges after power-up or after a band change that turns loads
off, so at ss the first two wavefronts are 2.3 and 1.27 times slower. A bench
that read the second edge found no threshold. Benches now settle at least two
cycles after a start or a band change before they read a delay.

## Multiplexer, fine cell and DAC

**Slow multiplexer tree.** The first mux16 was a tree of four transmission
gates in series with an output inverter. From the tap buffer's input to MUXOUT
it took 287 to 290 ps at tt and 417 to 421 ps at ss, with 3 ps between inputs,
so MUXOUT fell too late for the retime window at ss. Each input now has its own
one-hot gate into one of four group nodes, and an output stage with a PMOS and
an enabled NMOS pair a group. The same bench, which was not kept, gave 168 ps
at tt, 246 ps at ss and 120 ps at ff, with 0.3 ps between inputs. After the
changes for the select timing below, the `mux16` deck gives 204, 301 and
144 ps. The plan's 120 ps at tt is not met; the tap buffer and one selecting
stage are already about 2.5 FO4.

**Late select on a swap down at ss.** In the swap bench at ss, the first
CLK360 edge after a swap down from tap 9 at code 0 to tap 8 at code 13 came
80 ps late, so the swap read 82.4 ps peak to peak against 80 ps. A run of the
same deck with the select nodes written out showed why. The old tap fell at its
leaf at 379.84 ns, CLK_S rose at 380.23 ns, the select latches' gate at
380.35 ns and S3 fell at 380.47 ns. The two-level decode inside mux16 then
raised the new leaf's enable only at 380.74 ns, a t_s of about 900 ps against a
window that closes at T/2 - tau - 50 ps, 750 ps there. The decode alone took
270 ps. The new tap's rising edge had reached its leaf 63 ps earlier, so MUXOUT
rose about 160 ps late, while the fine code 13 was already in place. We now
decode SN0 to SN3 ahead of retime's latches, which hold the sixteen leaf enables
and four group enables and drive mux16 directly, so only the leaf PMOS's
complement follows a latch. The leaf PMOS (0.6 um) and the output pull-down
(2 um) were widened so that MUXOUT falls sooner, which costs 13.8 ps on the
timed rising edge at tt and gains about 40 ps of t_s at ss. The swap bench
then read 19.1, 20.8 and 13.8 ps at tt, ss and ff (swap bench as it stood
before the decks were split), and the `retime_*` block decks put t_s at 577 ps
(ss) and 295 ps (ff) with at least 58 ps to either end of the window at 480 and
600 MHz.

**Select latches that stall MUXOUT.** Without a reset, the one-hot latches can
come up with no enable or with several. At ss the operating point left four
enables high, MUXOUT stopped, CLK_S stopped with it, and retime could never
load a new select, so the loop was dead. A first check for a group with no
enabled leaf missed the states with several enables, and its loop through the
latches broke the operating point. retime now has a timed stall check (DEAD),
which holds the latches open on the decoded SN whenever CLK_S has had no edge
for 14 to 43 ns. Its clock pulse is coupled through a capacitor, so that DEAD
is defined at any operating point. The `retime_stall` deck shows the time-out
at 23.4, 43.3 and 13.5 ns at tt, ss and ff, and a new select through a stopped
clock in 188 to 369 ps.

**Stall timer at the operating point.** With the divider mended, the
whole-core latency deck of the model bench at ss, 1.14 V and -40 °C still
found no operating point, with KLU or the default solver (`signoff sim
signoff/burtap.toml model --corner ss --at temp=-40`, commit 7df9771).
By-hand operating point runs of that deck, not kept, converged with RX_CLK
forced to a rail, with retime left out, with DEAD tied high or with SLOW
tied to VDD, and failed with a refill PMOS four times stronger. SLOW
rested at VDD and was held there by the 0.15/8 um refill PMOS alone. Gmin
stepping pulls every node toward VSS, so SLOW sagged, DEAD fell,
and the solver went round the loop through the select latches, mux16 and
CLK_S. A keeper on SLOW from SLOWB found the operating point in one netlist
and lost it again after small changes elsewhere in the deck. It also held
DEAD high for good at ss and -40 °C unless PULSE switched it off, and the
stronger pulse that this needed lengthened the time-out at ss past the
`retime_stall` deck's new select. It was taken out again (commit a69fb76).

The timer now rests at VSS. Every rising CLK_F edge fills a node LIVE to VDD
through a 1/0.13 um PMOS driven by PULSE inverted, and a 0.15/24 um NMOS with
its gate at VDD bleeds LIVE's 25 fF back down. DEAD is LIVE inverted. At DC
PULSE and LIVE are held at VSS by their NMOS bleeds, the same level that gmin
stepping pulls them toward, and DEAD is driven high, so the latches are open
at the operating point whatever the solver does with the clock. The latency
deck of the model bench at ss, 1.14 V and -40 °C then found its operating
point and latency 4 cycles (`signoff sim signoff/burtap.toml model --corner ss
--at temp=-40 --samples 0`, schematic, commit dc654e4). That run stops later
on a start-up at 600 MHz with no lock in 4096 reference cycles, on a fine
range of 70.7 ps (Fine range at ss and -40 °C). The model bench at tt still
runs to its figures at all three of its points, and misses only the fine
range at -40 °C (167.3 ps). The `retime_stall` deck, on the schematic at commit
dc654e4, gives these time-outs from the last MUXOUT edge to DEAD, how far
DEAD rises ahead of the new select at 90 ns, and how soon K12 follows it:

| Corner | Time-out (ns) | Ahead of the new select (ns) | K12 after the new select (ps) |
| --- | --- | --- | --- |
| tt | 20.7 | 23.9 | 259 |
| ss | 37.2 | 6.9 | 369 |
| ff | 12.7 | 32.2 | 188 |
| ss_cold | 21.8 | 22.3 | 362 |
| ff_hot_low | 27.1 | 17.7 | 238 |
| ss_fast_passives | 31.6 | 12.6 | 366 |
| ff_slow_passives | 14.8 | 30.1 | 190 |
| sf | 20.0 | 24.6 | 260 |
| fs | 21.5 | 23.1 | 261 |
| sf_hot_low | 32.0 | 12.5 | 295 |
| fs_cold_high | 14.4 | 30.4 | 229 |

The retime bench at ss still reads a window margin of 26.2 ps and a t_s
margin of 29.2 ps on the same commit.

**Select window with the drawn multiplexer.** The retime bench, which runs
the four `retime_*` decks on the whole core with mux16 extracted, read a
window margin of 6.4 ps at ss (`signoff sim signoff/burtap.toml retime
--corner ss`, commit b963726). On the swap down at 600 MHz the last enable
to move came 6.4 ps and t_s 9.2 ps before the window's end. The leaf
PMOS is now 1.2 um instead of 0.6 um, so MUXOUT falls sooner, and the VDD
rail of the layout moved up 0.3 um to clear its taller gate pad. The bench
read, before on commit b963726 and after on commit a69fb76:

| Corner | Window margin before (ps) | After (ps) | t_s margin before (ps) | After (ps) |
| --- | --- | --- | --- | --- |
| tt | 193.7 | 184.5 | 195.9 | 209.6 |
| ss | 6.4 | 26.2 | 9.2 | 29.2 |
| ff | 84.6 | 73.3 | 111.5 | 100.2 |

t_s came about 23 ps sooner at ss, 15 ps at tt and 10 ps at ff, so
the row `retime_window_margin` (at least 25 ps) is met at all three, with
1.2 ps to spare at ss on the swap down at 600 MHz. mux16 still passes DRC,
LVS and its rise spread row (`signoff run signoff/mux16.toml`, 0.23, 0.35
and 0.16 ps at tt, ss and ff).

**DAC too slow at ss.** A 31-code change missed the 2 ps settling rule by
0.7 ps at ss. The selector tree was widened toward VSEL, which added more
junction capacitance than it saved in resistance. A tree 3, 3, 3, 4 and 4 um
wide from the leaves settled within 1.6 ps on a bench that was not kept. The
`dac_settle` deck, which reads the first CLK360 edge after the change, gives
0.83, 2.28 and 0.21 ps at tt, ss and ff, so the plan's 2 ps is still missed at
ss.

**VFINE's ends stand still while the switch's threshold rises in the cold.**
The DAC hangs its string from VDD to an NMOS diode and drives VFINE through an
NMOS follower, whose ceiling is VDD less its own Vgs. In the cold that ceiling
falls with the NMOS threshold, while the fine switch (XS0 in the fine cell)
needs a higher VFINE for the same overdrive. At ss, 1.14 V and -40 °C most of
VFINE's range lies below the switch's threshold, so the switch stays nearly
off over the lower codes and the fine range falls to 79.8 ps, half a coarse
step (Sweeps beyond CI, Fine steps at the process skews). An op-amp follower
would not do either, since a PMOS pair's input range tops out near 0.45 V
there and an NMOS pair's starts near 0.6 V. The current-steering DAC below
replaced it.

**A replica-referenced DAC, not kept.** The first repair (commits 69dc144 to
b3b3145 on the branch `dac` of this repository) feeds the string from a
mirror of (VDD - |Vgs|)/R, selects the tap with an NMOS tree, since every tap
then lies below 0.35 V, and drives VFINE with a PMOS source follower (body on
its source, 120 uA), whose ceiling is VDD less its current source's
saturation voltage. A slow loop sets the string's foot so that a copy of the
follower, with the foot on its gate, drives a copy of the fine switch through
a small level shift, and a flipped follower holds the foot low-impedance down
to a few mV, where it sits at fs. Its `dac_ends` deck put code 0 within -0.02
to +0.07 V of the switch's threshold at every corner it knows, with 0.21 V of
headroom under the follower's ceiling at ss, 1.14 V and -40 °C. On an even
string the model bench there read a fine range of 303.7 ps and a lock in 532
cycles (`signoff sim signoff/burtap.toml model --corner ss --at temp=-40
--samples 0`, commit 68b7d81, mux16 and fine extracted). It was not kept for
four faults, each found in one run:
- With an even string, code 0 sits where the fine delay still rises slowly
  with VFINE, so the line bench at tt read steps from 4.2 to 9.8 ps and a swap
  jump of 39.4 ps against 25. A string graded from 17 mV at the foot to 7 mV
  (commit b3b3145) was sized on the fine deck's first edge after each change,
  which that deck then read by mistake. On the last edge the steps still grew
  from 2.9 to 7.5 ps at code 0 to 8 to 12 ps above code 12, and the swap jump
  missed at ten of the thirteen corners of the step tables, 25.3 to 48.2 ps
  (`python -m benches.blocks.fine_steps`, commit f4f46cf, schematic).
- The loop bench at tt walked from the preset at code 17 down to 8 and crept
  up to 10 with no dither and no lock by the deck's end. The `dac_settle` deck
  read 12.5 ps at tt and 20.1 ps at ss on the first edge after the carry from
  16 down to 15, against the plan's 2 ps, so we suspect the tree's recovery
  into the follower's large gate after a carry and the slow tails of the 5, 2
  and 1 pF capacitors on the loop's node, the string's top and its foot.
- With the graded string the model bench at ss, 1.14 V and -40 °C found no
  operating point in its fine and detector deck, although the DAC alone
  converges there.
- At ff it drew 0.479 mW against the plan's 0.45 mW.

**A current-steering DAC, kept.** The second attempt has no string, tree or
follower. Binary-weighted PMOS cells (1, 2, 4, 8 and 16 units of 4.1 uA at tt)
each steer their current either into VFINE, which hangs from a 1.75 kohm
resistor on a foot node, or straight into the foot, so the foot's current
never changes. The foot sits at the Vgs of a copy of the fine switch
(sg13_lv_nmos, L 0.13 um, 5.6 uA/um), held there by a flipped follower. The
unit is a fixed fraction of the on current of a PMOS like the fine cell's
tuned pull-up, so the span in volts follows the charging current that sets the
cell's delay per volt (0.16 V at ss, 0.24 V at tt and 0.31 V at ff). Three
small cells add half a unit to each of the first four codes, where the delay
still rises slowly just above the threshold. The cells' ceiling is VDD less
their own saturation voltage and their switch's drop, which does not fall with
the NMOS threshold. The `dac_ends` deck puts code 0 between 9 and 108 mV above
the switch's threshold at all thirteen corners of the step tables, with
0.169 V of headroom under the ceiling at ss, 1.14 V and -40 °C, and the DAC
draws 0.436 mW at ff. The step tables meet every figure at all thirteen
corners (Sweeps beyond CI, Fine steps at the process skews). The model bench
at ss, 1.14 V and -40 °C reads a fine range of 217.5 ps and a lock in 524
cycles, and at ff, 1.14 V and 125 °C a lock in 564 cycles (commit ebe4f40,
mux16 and fine extracted). Since code 0 now sits above the threshold, the path
at code 0 grew from 496.6 to 578.8 ps at tt, 731.8 to 821.0 ps at ss and
355.6 to 420.3 ps at ff (line bench, commits ebe4f40 and 38d02cc), and the
model bench's coarse search window margin is 19.3 % of T at tt and 2.9 % at ss
(16.6 and 8.2 % before). Every other line and model row that was met at tt
and ss is still met there, and the loop bench at tt locks with a static phase
error of 7.48 ps and a recovery of 139 cycles in transistors and in the model
(commit 38d02cc). The rise less fall row, unmet before, grew to 396 ps at tt,
since only the rising edge sees the higher code 0.

**Slow bias line in the current-steering DAC.** Without a capacitor on
the cells' common gate PB, the `dac_settle` deck read 2.83 ps at tt and
4.19 ps at ff on the first edge after the change from code 0 to 31 (commit
ebe4f40). The model bench at ff stopped on its fine sweep, where code 24
moved 0.11 ps from its second to its third cycle against the sweep's 0.1 ps
(`signoff sim signoff/burtap.toml model --corner ff --samples 0`, commit
38d02cc, the same DAC). PB is the gate of every cell, so the cells' drain
swings couple onto it, and the 12.5 uA diode that drives it recovers slowly
into that much gate. A cascoded variant with the DAC's nodes written out, not
kept, still showed PB about 1 mV off two cycles after the change and took
only 0.3 ps off at tt. A 2 pF capacitor from PB to VDD now holds PB, and the
deck reads 0.25, 0.05 and 0.44 ps at tt, ss and ff on the change from 0 to
31 and at most 0.32 ps on the others (commit fa462c8). The ripple bench at
ss, 1.14 V and -40 °C moved from 46.95 to 47.41 ps with it, against 45,
probably because the cells' current now follows the supply less at 50 MHz.
With the capacitor the model bench at ff gets past its fine sweep but stops
in its latency deck, which sat 231 ps from lock on both of its attempts at ff
and at ff and -40 °C (working copy equal to commit fa462c8). Its first codes
were 9, and that copy did not yet have the later first toggle (Benches,
Latency deck lost its first toggle). We take the lost toggle for the cause,
but that run's waves were not read again before they were deleted. With the
later toggle the model bench at ff reads a lock in 596 cycles, a static
phase error of 10.93 ps and a search window margin of 13.0 % (`signoff sim
signoff/burtap.toml model --corner ff --samples 0`, commit 743f8a6, mux16
and fine extracted).

**Only the rising edge is tuned.** The fine cell's switched load acts on the
rising edge of CLK360 alone, so the falling edge stays put and the high time
shrinks by the whole fine range. The `fine` deck gives 262, 337 and 215 ps of
rising range at tt, ss and ff, while the falling edge moves 8, 18 and 4 ps the
other way, and rise less fall from MUXOUT reaches 299, 407 and 239 ps. The loop uses only
rising edges, but the monitor's XOR averages both, so its reading would move
by half of that. Three redesigns were made and none is in the product yet.

The first gave each CLK360 edge a tuned inverter of its own and joined them in
a set-reset stage (commit be40b90). Its edges matched within 9.5 ps, but its
range was only 110, 76 and 192 ps at tt, ss and ff (`fine` deck of that
commit).

The second is four identical load-tuned inverters in cascade behind an input
inverter, with a matching untuned pair after them, so each CLK360 edge passes
two tuned rising transitions and two falling ones (commit e5f8999). Its `fine`
deck gives 297, 360 and 253 ps of range with rise less fall within 6.5 ps from
MUXOUT, and the line bench gives 14.8, 18.4 and 8.5 ps from RX_CLK, since the
path before MUXOUT adds -9.8 ps at tt and +13.5 ps at ss. Its range is 1.79,
2.22 and 1.70 times the largest coarse step. Three things kept it out. The
fixed path at code 0 grew by 276 ps at tt and 371 ps at ss, to 1040 ps at ss,
so the coarse search window of 6 to 12 no longer holds the lock there and the
model found no lock at ss and 600 MHz. The model's detector runs aimed the
sweep past the detector's turn. And its DAC follower, cut from 40 x 0.5 um to
20 x 0.3 um to settle sooner, still left the first edge after a 31-code change
20.7 ps from its final delay at ss. Along the way we found that an input stage
was needed because a tuned stage's delay follows the fall of its input and
MUXOUT falls more slowly than a stage output (rise less fall at code 0 was
-23.7, -34.1 and -17.4 ps without it), and that an untuned buffer after the last
tuned stage starts to fall early from a node resting near an NMOS threshold.

The third gave each CLK360 edge one tuned stage, two identical load-tuned
inverters in cascade behind an input inverter, with a DAC string re-spaced
for its curve (commit 2f33f72, branch `fine3`). Its line bench gives a ratio
of 1.54, 1.94 and 1.52, rise less fall of 15.4, 47.4 and 25.3 ps and a path at
code 0 of 510, 736 and 367 ps at tt, ss and ff, and its `dac_settle` deck (same netlist at
commit 8929e87) puts the first edge after a 31-code change 39 ps early at ss. Four causes were
found. The second stage's load is emptied by a transistor gated from the first
stage's tuned node, so at ss its reset window closes as the delay grows, which
caps the range. The second stage gains about 10% more than the first, which
spreads rise less fall by about 28 ps over the codes. The output stage, sized
to read both tuned nodes at one threshold, offsets the edges by 18 to 37 ps at
code 0. And the path before MUXOUT adds a rise-to-fall skew that changes sign
between tt and ss (-9.8 ps and +13.5 ps on the second redesign's line bench),
so a cell whose own skew is the same at every corner can't hold 10 ps from
RX_CLK at both. A fourth design would need a sharp reset for the second load,
equal stage gains, an output stage with equal edges, and a path before MUXOUT
whose rising and falling delays match over corners. The product keeps the rising-edge cell, and the rows `rise_fall` and
`fine_over_coarse_calibration` stay open with these three attempts.

**Fine range at ss and -40 °C.** The line bench at ss, 1.14 V and -40 °C
found its operating points but stopped on its fine sweep, whose delay does
not grow from code 0 to code 1 (`signoff sim signoff/burtap.toml
line --corner ss --at temp=-40`, commit 7df9771). Its tuning plot shows the
first eight codes nearly flat and about 70 ps over all 32, against 321 ps at
ss and 125 °C. At low codes VFINE stays below the fine switch's threshold,
which is highest at slow and cold. The fine cell and the DAC were not
changed here, and the row fine_range_slow_cold stays open.

**Detector's inner nodes with D held.** The `rx` deck at fs, 1.26 V and
-40 °C found no operating point (`python -m burtap.blocks --crossings rx`).
It holds D low and RX_CLK settles high, so the sense amplifier is in its
evaluate phase with DI low. SD then sits between XND, XNLD and XPSD, all
three off, and is held by leakage alone. Runs of the deck's operating point
by hand, not kept, converged without the detector, or with 1 Gohm from SD
and SR (or from ON and OP) to VDD. The `bbpd_held` deck, which ties CLK
and D of four detectors to the rails, shows how loose these nodes were. On
the cell of commit 8e5dc5a, with CLK high and D low, SD rested anywhere from
0.006 to 0.686 V over the seventeen corners of `burtap.blocks`, and at
ff_hot_low, fs_cold_low and fs_hot_low ON had settled low on it (0.41, 0.47
and 0.01 V), so the held detector read D as early. With CLK and D both low,
TAIL sat between XNT, XND and XNR, all off, at 0.08 to 0.14 V.

SD and SR now have a path in every held state. XPKD, a 0.15/0.13 um PMOS
from VDD to SD with its gate on DI, holds SD at VDD while DI is low and is
off once DI is high, and XPKR does the same for SR from CI. Neither is on
while its input device holds its node low, so they draw no static current.
XPKT, a 0.15/0.13 um PMOS from TAIL to VSS with its gate on CLK, pulls TAIL
toward VSS while CLK is low and is off while XNT holds TAIL. The hold latch
is left as it is. Its outputs are driven in every held state, and the nodes
between its series NMOS are held the way those inside every kit NAND are.

Keepers that are always on (PMOS with the gate at VSS) were tried first, in
by-hand runs of the `bbpd` deck on copies of the cell that were not kept.
They slowed the decision by more than a picosecond and moved the turn, the
longer ones most, since the inverted channel loads SD, and keepers gated
from ON and OP slowed it through their load on the latch.

The `bbpd_held` deck now puts SD within 1.2 mV of VDD, ON at VDD and OP
at VSS with CLK high and D low, at all seventeen corners (schematic, commit
df10da9). With CLK low and D high, XPKT holds TAIL at 0.68 to 0.88 V against
XND, where it reached 1.00 to 1.14 V before. With both low TAIL is a stack
node between three off NMOS, and the leakage of XND and XNR into it falls as
it rises, so it rests where it did before, at 80 to 143 mV. The `rx` deck
finds its operating point at fs_cold_high. The model bench at tt (`signoff sim
signoff/burtap.toml model --corner tt --samples 0`, mux16 and fine
extracted) ran on commit 8e5dc5a before and on commit df10da9 after. The
`bbpd` deck (schematic, ideal inputs with 50 ps edges) ran on the cell of
each of those commits:

| Figure | Source | Before | After |
| --- | --- | --- | --- |
| Detector offset at tt (ps) | model bench | -9.09 | -8.77 |
| The same at tt, -40 °C (ps) | model bench | -9.61 | -9.32 |
| The same at tt, 1.14 V and 125 °C (ps) | model bench | -9.50 | -9.55 |
| Metastable window at all three (ps) | model bench | 0.00 | 0.00 |
| Static phase error, worst of three frequencies at tt (ps) | model bench | 13.34 | 13.34 |
| Turn at tt, ss and ff (ps) | `bbpd` deck | -1.75, -2.75, -1.75 | -1.75, -2.75, -1.75 |
| Decision time with D 9 ps early, tt, ss and ff (ps) | `bbpd` deck | 104.07, 154.14, 76.24 | 104.19, 154.50, 76.26 |
| Decision time with D 10 ps late, tt, ss and ff (ps) | `bbpd` deck | 108.06, 154.30, 81.94 | 108.16, 154.59, 81.94 |

The offset moves by at most 0.32 ps, less than the dense ramp's 0.5 ps step,
and the decision time by at most 0.36 ps. A metastable window of 0.00
means that no decision near the turn disagreed with it at the ramp's 0.5 ps
step. The keepers' mismatch was not
simulated. At 0.15/0.13 um their Vt spread is large, but each conducts only
until its input edge passes about VDD less the PMOS threshold, early in the
race.

**The detector's balance point in the whole core.** With the first TAIL
bleed of commit 68065bc, a 0.15/4 um NMOS with its gate at VDD, the
`retime_down_600` deck found no operating point at ss_cold and sf_cold_low
(`python -m burtap.blocks`, commit 68065bc's cell). RX_CLK and CLK360 both
rest high there, so the sense amplifier evaluates two equal inputs and its
latch sits at its balance point, with ON and OP near 0.5 V (`bbpd_held`
deck, CLK and D high). By-hand
operating point runs of the ss_cold deck, not kept, found the point with the
keepers alone, with the bleed alone and with the cell of commit 8e5dc5a, and
shunts on the detector's nodes alone rescued it, while shunts on every node
of mux16 did not. The bleed is now XPKT, off with CLK high, so the detector
in that state is the same circuit as with the keepers alone. On commit
df10da9 both retime decks at 600 MHz find their operating points at ss_cold,
and `retime_down_600` does at sf_cold_low, but `retime_up_600` now finds
none at sf_cold_low. On the cell of commit 8e5dc5a, before any of these
changes, `retime_down_600` finds none at sf_cold_low either (the same
command on a copy of that commit). A latch held with equal inputs has three
operating points, and the way gmin stepping passes the balance point moves
with any device in the cell, so this is not a node without a path. It stays
open. A DC preference in that state that does not act in the race would
remove it, and was not tried.

## Layout

**pSD and metal area rules on the first drawings.** The first DRC run of the
fine cell found two neighbouring PMOS columns 0.6 um apart whose pSD boxes
left 0.24 um between them (pSD.b wants 0.31), and a 0.145 um Metal1 notch
between an inverter's gate pad and the via pad above it. The multiplexer's
first run found the same pSD gap between its p taps, a gate pad with a via on
it at 0.087 um² against the 0.09 um² of M1.d, and the Metal2 of a stacked via
at 0.078 um² against 0.144 um² (M2.d). One pSD now covers each such pair and
the tap row, the notch is filled, and the pads are grown. A test inverter
drawn first with `layout/devices.py` had failed pSD.i (pSD must enclose a
PFET gate by 0.30 um), so the device draws its pSD that far past the gate.

**End groups of the multiplexer loaded less.** K0 and G2 sat at the ends of
the row with no neighbouring column, so the extracted capacitance of the K
nets spread by 8.9% and of the G nets by 10.5%. Two dummy Metal2 columns tied
to VDD at the ends brought them to 1.1% and 1.4%. The second layout, with the
groups two by two, has no ends of that kind and drops them, and its K nets
spread by 5.2% (1.31 to 1.38 fF).

**Coarse search window at ss with the extracted path.** The first drawn
multiplexer added 45 to 68 ps from tap to MUXOUT, mostly on its
60 um OUT track (13.4 fF), and the drawn fine cell a little more, so the path at fine code 0 at ss grew
from 651 to 718 ps (line bench). The window of 6 to 12 then kept -0.001T at
573 MHz on coarse code 12 (model bench at ss on the first extracted layout). The
codes whose reading margin holds there are 4 to 13 at tt, 2 to 11 at ss and 5 to
15 at ff, so the window is 6 to 11, which keeps 0.078T at ss.

**Leaf position shows in the extracted edge spacing.** With the first mux16
layout extracted, the nominal spacing bench at ss read 8.05 ps against 3.44 ps
on the schematic, and the spacings repeated every four taps: the last tap of
each group came about 4 ps late and the one before it early. The multiplexer's
own spread deck, where all inputs switch together, saw only 0.96 ps. The
cause is the coupling of each input into its group node A (0.39 to 0.42 fF,
mostly the pass gate's two Metal1 columns facing each other 0.25 um apart).
The multiplexer takes about 240 ps, longer than the 137 ps tap spacing, so the
group's next input falls while OUT is still rising, pulls A down and speeds
the selected edge. The last leaf of a group has no such next input. A probe
run with every input-to-A capacitor removed brought the four leaves within
0.3 ps. The second layout takes A across the pass devices on Metal3, moves
the input contacts 0.3 um further from the gate, and gives all four leaves the
same coupling, which brings the coupling to 0.15 fF and the nominal figure to
5.99 ps (multiplexer share 2.22 ps against 0.82 ps on the schematic). About
0.1 fF is the floor with this pass gate's shape. Moving the A track above the
PMOS row cut only 0.014 fF and made the two rows' A tracks face each other
(0.39 fF from A0 to A3), so it was reverted. The second layout also places
the groups two by two around a short OUT track, 8.99 fF against 13.36 fF,
which saves 10 to 14 ps from tap to OUT.

## Edge spacing

**Mismatch of the tap buffers.** The spacing bench reads mean plus 3 sigma of
40.66 ps over 20 samples at ss against 15 ps (mean 21.44, sigma 6.40,
schematic). Runs with one block's mismatch switched off at a time (the kit's
`mm_ok=0` in scratch copies) put the tap buffers first, 11.0 ps of the
deviation on average, then the multiplexer at 9.3, the line at 6.1 and the
fine cell at 1.5. Switching off the tap buffers' mismatch took samples 1 and 2
from 23.8 and 38.9 ps to 6.1 and 9.6 ps. The timed edge runs through the tap
buffer's 0.6 um NMOS, and that buffer's edge also sets the leaf's delay, so
its mismatch shows twice. Three tap buffer sizings were tried with the same
bench (`python -m benches.spacing ss --seed N` and `signoff sim
signoff/burtap.toml spacing --corner ss --samples 20 -j 2`):

| Attempt | NMOS / PMOS (um) | Result | Line |
| --- | --- | --- | --- |
| 1 | 1.2 / 2.4 | 10.74 and 25.20 ps on seeds 1 and 2 | 9% slower, too much for the bands |
| 2 | 0.9 / 0.9 | mean 14.70, sigma 4.84, mean plus 3 sigma 29.23 ps | 1% slower |
| 3 | 1.2 / 1.2 | mean 13.04, sigma 4.50, mean plus 3 sigma 26.52 ps | 4% slower |

A tap buffer alone can't reach 15 ps, because the line's share and the
leaves' share remain. Meeting the row needs matched sizing in the leaves and
the line stages as well, at a cost in line delay that the bands must absorb.
The product keeps its tap buffer, and the row stays open.

## Logic

**A step after tracking stopped.** A filter request made just before enable
fell was still applied a cycle later, because the sequencer state is
registered. The step request is now gated with tracking, so a waiting request
is dropped.

**Recovery mode in every dither cycle.** With the recovery run at eight
decisions and a round trip of four logic cycles, the normal dither already
makes runs of up to 15 decisions of one sign. Recovery mode then starts in
every dither cycle, and the code wanders over six values (c-2 to c+3) instead
of two. The recovery run is 24 decisions, above the longest normal run of 12,
and the dither stays on two codes.

**A step decided on the old codes after a preset.** The swap bench preset
code 31 on a tap where the loop wanted more delay, yet the code went to 30
before the re-selection. The filter had counted late decisions at the previous
codes, and its down request waited while the preset took priority, then was
applied to the new codes. A preset now clears the filter, and the filter bench
has the case.

**Overshoot after the phase step.** On transistors the loop overshot the
eight-step phase step by one code and came back late. In recovery mode the
filter stepped on every decision, but a step only reaches the detector four
logic cycles later, so it kept stepping on stale decisions. Recovery-mode steps
are now paced at that round trip, and the logic bench shows the step recovered
in 36 to 40 logic cycles with no overshoot.

**The first preset never landed.** When the d_cosim wrapper began to write
the schedule into the register block, its queue sorted the PRESET write ahead
of the CTRL write that sets preset_en, so the preset was dropped. Set-up writes
now go first.

**BIST readings read back as 2 codes.** The MONITOR read word was assembled
29 bits wide, which shifted its fields. The widths are fixed.

**The model locked two logic cycles early.** The behavioural controller
compared its wait timer after counting it up in the same cycle, where the RTL
compares the registered value, so the start and settling waits were one cycle
short each and the model locked 8 reference cycles before LOCKTIME. The
controller now compares the timer as registered, and the logic bench's
comparison reads a difference of 0 at 480, 533 and 600 MHz.

## Benches

**Swap window held the preset's jump.** The first swap bench at tt printed
108 ps peak to peak for the swap down from code 0, while the swap itself moved
CLK360 by 3 ps. A preset reaches CLK360 about three logic cycles after it is
scheduled, and the window opened two cycles before a re-selection placed three
cycles after the preset, so it held the preset's own jump of 13 codes. The
re-selection now comes five cycles after the preset, the window opens one cycle
before it, and the bench fails if the preset codes are not in place by then.

**Dither taken from the preset.** The loop bench looked for the first reversal
after the preset was scheduled, and took the preset's own jump as the first
move of the approach, so the static error window started in the approach
(1.9 ps mean, 38 ps peak to peak, where the dither itself is 11 ps). The search
now starts once the log shows the preset codes.

**Stale decision in the logic bench.** The cocotb loop handed the logic the
third of the four reference decisions of a logic cycle. The plant registers
EARLY on each RX_CLK edge, so the logic sees the last one, and the bench now
passes that.

**Detector offset from stand-in drivers.** Driving the detector from kit
inverters instead of the receiver and the fine cell gave an offset of -0.7 ps
at tt instead of -5.6 ps. The model's detector runs use the real cells.

**Fine steps read before they settled.** With one cycle per fine code the
model's sweep read steps of 2 to 15 ps at tt, against 7.2 to 9.2 ps after two or
three cycles, even with 0.6T to settle. The sweep holds each code long enough
for its settling, and the loop's first CLK360 edge after a code change across
several DAC bits is not settled either.

**Fine block deck read each code on its first edge.** The fine deck's
comment said it read each code in its last cycle, but its cycle index read
the first MUXOUT edge after the change, about 1.1 ns later, where VFINE was
still settling after a carry. Its steps at tt ran from 4.8 to 12.4 ps and
alternated from code to code, against 7.3 to 9.2 ps on the last edge with the
same 262.0 ps range (`python -m burtap.blocks fine --corner tt`, schematic).
The deck now reads the last rising edge of each code and the falling edge
before it.

**Pinned-calibration case placed its lock without the offset.** The logic
bench's case for a relock that pins put the lock point at fine code 12.5 but
left out the detector's offset, so the loop settled near code 10 and the case
failed its own check. The plant locks where the error equals the offset, and
the case now places the lock point there.

**Swap window past the log.** A fixed window end at logic cycle 30 lay past a
31-cycle log, and commands queued through the register block would have put a
preset's jump inside a window. The windows now follow the log, from the line
after each preset shows to three cycles after its re-selection.

**Recovery counted from the schedule.** Under the register-block wrapper a
step lands three cycles after its scheduled cycle, which added 17 reference
cycles to the recovery (160 against 143 at tt). Recovery is now counted from
the logic edge that loads the step.

**Dither window only after an upward step.** On the clean clone's sign-off
run the loop deck at ss printed no static phase error. The preset sat at code
21, one below the lock the path tables gave, but the loop read late there and
stepped down to 20 at logic cycle 18, so the lock lay between codes 20 and
21, against 22 to 23 from the tables. Its next upward change came at cycle 28 and the one after that
past the end of the 43-cycle run, while the window needed two upward changes.
The window now runs from the first change into a code that the loop enters
again to the last change into it, so an approach from either side ends in
whole dither periods (a pytest case has the approach from above).

**Step preset off the latency run's tap.** The model's fixed path holds only
on the tap that the latency run measured, because each tap has its own route
through the multiplexer. A step deck preset from the model's tables on another
tap of the same band sat about two codes below the lock at tt, so no recovery
could be measured. The latency run now goes to the tap whose lock lies nearest
the middle of the step's room, and the deck is preset on that tap.

**Recovery longer at ss.** At ss the first move after the step waited ten
logic cycles, and a 54-cycle step deck ended three edges into the hold that
ends the recovery. The deck runs 60 logic cycles at ss.

**Detector decks at a 20 ps time step.** To save time the detector's sweep and
ramp were tried at a 20 ps maximum step. At tt the dense ramp then read EARLY
at every skew from -10.5 to -6.1 ps, against the sweep's turn inside that
span, and the bench stopped. The offset ramps stay at 10 ps. The fine sweep
alone runs at 20 ps since the run-time cuts of the loop bench's revision, which
moved the fine delays at tt by at most 0.5 ps and one step by at most 0.6 ps
(`signoff sim signoff/burtap.toml model --corner tt`, extracted blocks).

**Offset ramp beside the turn.** Under the planted detector fault the sweep put
the turn near -105 ps, but the ramp read late at every skew from -108 to
-103.4 ps, since the faulty detector's decision depends on the cycle before.
The ramp now slides toward the turn, up to four times, while it reads one
decision throughout, and the turn is read from all its ramps together. A first
version read each ramp alone and oscillated across a turn that lay between two
ramps.

**Wide ramp beside the turn.** In the sign-off run of 2026-12-21 the planted
detector fault left two of its twenty samples with no figure. The fine sweep
held no turn, and the wide ramp around the sweep's held skew read late at
every skew from -94.6 to 145.4 ps, while the turn lay near -105 ps. The wide
ramp now slides by its own width toward the turn, as the dense ramp does.

**Placed run with no dither under the fault.** With the same fault one sample
measured an offset of -111.6 ps, and in some of the model's placed runs the
loop was still walking toward its lock, or pinned at an end of the fine range,
when the run ended. Once the dither window needed a code entered twice, those
runs had no window and the sample stopped. Such a run now gives the mean phase
error of its last 64 cycles, which is the error it ends with, while a run that
dithers and still has no window fails as before.

**Mismatch sample off its swept codes.** The same fault moved the lock about
twelve codes, and the loop visited code 2, which the sample had not swept, so
the model bench crashed instead of printing a failing figure. A sample whose
lock lands on a code it left out now measures the codes it left out, each
from the measured code below it, which gives the same delays as a sweep of all
32 within 0.002 ps in a third of the time (`python -m model.fillcheck tt
--seed 9`).

**Band read while the next band was set.** The line bench held each band for
three reference cycles. At ss the wavefront of bands 4 to 6 reached TAP16 after
the next band's code had changed, so band 6 read 4659 ps where it is 4779 ps
and the band overlap read 3.36% instead of 4.88%. Bands 4 to 6 are held a fourth
cycle at ss, and the bench now fails when any band or fine-code edge it reads
overlaps the next change. The loop and swap presets fail in the same case for
the band they pick and the one below it.

**Run time over its target.** A deck must run within 20 minutes a corner and
CI within 45 minutes on eight cores. Three rounds of cuts were made. The loop
deck of 440 cycles, 45 to 53 minutes a corner, was split into the loop, step
and swap decks, each started next to its event, with KLU. The line bench now
warms up for six cycles instead of ten and runs on KLU, which took it from 21
to 24 minutes a corner to 17 to 18 in CI. A mismatch sample whose lock moves onto
codes it left out now measures only those codes, and the planted detector
fault's run went from 29 to 23.5 minutes. The sign-off run of commit da956b7
still took 83.8 minutes and 419 CPU-minutes, and the step deck 26 to 29
minutes a corner under CI's load. Its spec rows alone cost 332 CPU-minutes, so
even packed perfectly on eight cores they need 42 minutes, and the rest of
the run (the faults, pytest and set-up) another 87 CPU-minutes. Reaching 45 minutes needs about a quarter fewer simulated
device-cycles. Every deck that runs the logic in d_cosim spends its first ten
logic cycles (40 reference cycles, a quarter of the loop deck's 43 logic
cycles) before the preset
reaches the transistors, because the preset goes through the product's
register block and its synchronisers. The step deck then runs 54 to 60 logic
cycles to see the recovery and its hold.

**Planted detector fault crashed a model sample.** In the sign-off run of
commit a06580b the planted detector fault (an offset near -111 ps) left one
mismatch sample's placed run turning back once just as the run ended, so no
fine code was entered twice after the turn and the model's static phase
error stopped with an error instead of a figure. The sign-off command counts
an error as no catch. A placed run that turns at most once in its last 64
reference cycles now takes the mean error it ends with, as a pinned or still
walking run did, and one that turns more often still fails as a dither too
short to average.

**Step deck too short with the drawn blocks.** In the sign-off run of commit
a06580b the step bench at ff stopped with "the phase error holds within one
fine step for only the last 3 edges". With the drawn blocks the loop's first
move after the step waits ten logic cycles at tt and ff as it did at ss, and
the eighth code came back at logic cycle 56 of 54 simulated at ff. The decks
at tt and ff now run 64 logic cycles. By hand (`signoff sim
signoff/burtap.toml step --corner tt` and `ff`) both recover in 155 reference
cycles, against 159 and 151 in the model (2.6%).

**Operating point of the latency deck with the extracted blocks.** In the
sign-off run of commit a06580b the step bench at tt stopped in its model
tables: the whole-deck latency run (`model_latency.sp`) failed dynamic and
true gmin stepping and source stepping, then the transient operating point
("Timestep too small" at `ext_clk`). The model bench's deck, which differs
only in its preset codes, converged. The Newton iterations ran out at the
default limit of 100 (`itl1`). With 400 the same deck converges in dynamic
gmin stepping, so the latency deck allows 400.

**No operating point at ss and -40 °C, and under the detector fault.** The
model bench at ss, 1.14 V and -40 °C found no operating point in its fine and
detector deck, and the planted detector fault made the whole-deck latency run
fail the same way at tt (`signoff sim signoff/burtap.toml model`, mux16 and
fine extracted). Both converge with `rshunt`, and a shunt on one cell's nodes
at a time showed that div4's first-stage node YA alone is enough. With RX_CLK
high at the operating point the precharge device is off, and with XA low the
evaluate device is off too, so YA is held by leakage inside the loop YA, HALF,
XA. The design review had placed the node in the DAC's tree, but the DAC's
nodes move by under 2 µV between shunts of 1e11 and 1e12 ohm. A weak keeper on
YA driven from HALF cured both operating points but stopped the divider at tt,
because HALF falling couples through the keeper's gate and pulls YA to about
0.5 V at the clock edge, so it was taken out. With that keeper the slow and
cold latency deck still failed, with `rshunt` as well, so it has a second
cause, the stall timer in retime (Stall timer at the operating point, under
Multiplexer, fine cell and DAC). XA and, while CLK is low, HALF are held the same way, and so are the
second stage's XB, YB and QUARTER. Every one of these nodes now has a weak
path that agrees with its held value. YA is tied to HALFB through a 0.15/2 um
pmos, XA is pulled down by a 0.15/4 um pmos, and HALF has a keeper driven
from XA, which is its complement while CLK is low. The second stage has the
same three with CLK_LOGIC in the place of HALFB. The divider then finds its
operating point with RX_CLK high and toggles at 480, 600 and 900 MHz at
every corner `burtap.blocks` knows (`div4` deck). Stronger paths stopped it
at ss and -40 °C, and longer ones loaded YA and HALF with their channels.
The paths cost 23, 34 and 18 ps on the rising CLK_LOGIC edge and 36, 46 and
28 ps on the falling one at tt, ss and ff (`div4` deck at 600 MHz, 216 to
240 ps rising at tt, against the cell of commit 1ed1064 in the same deck).
Under the planted detector fault the latency deck at tt now finds its
operating point, and the model bench reads a static phase error of
115.0 ps there, so the fault is caught at tt too (`signoff sim
signoff/burtap.toml model --corner tt` on a patched copy of commit a69fb76).

**Taps at ff, 1.14 V and 125 °C.** The model bench chooses how long it holds
each band from the process alone, and ff's holds assume its fast corner. At
ff, 1.14 V and 125 °C band 3 reached TAP16 at 18752 ps, after the next band
was set at 18674 ps, and the bench stopped. Where a band overruns, the taps
now run again with the slow corner's holds, which costs one more run of about
half a CPU minute at such a point only.

**A gap at the detector's turn under the planted fault.** With the fine sweep
at 20 ps, the ramps are aimed from that sweep's RX_CLK edges. At ff under the
planted detector fault two slid ramps read late and then early at every skew
and left 1.05 ps uncovered at the turn, so the bench stopped. One more dense
ramp (`model_offset_fill`) now covers such a gap.

**No edge before the preset's take.** The loop bench first judged CLK360 edges
only from the logic edge that takes the preset, which left no edge before it,
and the recovery count, which needs one, stopped after a finished deck with
"step at 45701.0 lies outside the edges" (`python -m benches.loop tt`). Edges
are now judged from one period before the take.

**Latency run twice at tt and ff.** The loop bench keeps the latency run's
tap whenever its lock leaves room for an eight-code step either way, but the
first guess of the fixed path (the code-0 fine delay and 1.3 coarse steps)
lies about 100 ps short of the extracted path. At tt and ff the first tap's
lock then sat about five codes below code 0, so the latency deck ran a second
time on the next tap (about 0.7 CPU minutes a corner). A better first guess
would move the tap that the tables measure at ss, and is not made.

**Fine step of the latency deck before the first codes were taken.** The
latency deck changed FN at a fixed 9.5 reference cycles, which holds only
while the divider starts on the RX_CLK edge that the schedule assumed. In
the run at ss and -40 °C with the keeper on SLOW (Stall timer at the
operating point, under Multiplexer, fine cell and DAC), CLK_LOGIC came two
cycles earlier,
retime took the second toggle's codes at 15.5 ns, before FN changed at
17.9 ns, and the bench stopped with "no CLK360 edge moved by the 39 ps of
the fine step" (a by-hand rerun of that deck with retime's nodes written
out, not kept). FN now comes from kit flip-flops on CLK_LOGIC that take the
second code on the same edge as the second toggle, as the logic presents
them.

**RX_CLK's wire counted twice.** The receiver carried 40 fF for its route
and burtap_core 30 fF for the same route, so every deck with the receiver
saw both. The route's only estimate is now the 30 fF in burtap_core.

**Latency deck read the path while FN was changing.** With FN registered on
CLK_LOGIC and changing with the second APPLY_REQ toggle, one logic cycle
after the first, the loop bench at ff stopped in its tables: the two edges it
read as the path at the first codes spread over 2.1 ps, against the 2 ps that
show the codes settled (clean-clone `.ci/run` of commit 0bf4200, stopped).
The edges from the first codes ran 1754.4, 1755.5, 1755.9, 1758.0 and
1760.0 ps, so they stood still until FN changed and then moved by about 2 ps a
cycle through retime's inputs. The second toggle now comes two logic cycles
after the first, and the path is read on the last two edges launched before
it (`test_latency_ignores_edges_that_drift_after_the_second_toggle` in
`tests/test_model_characterize.py`). The deck runs 18 reference cycles
instead of 13.

**Latency deck lost its first toggle.** In the clean-clone `.ci/run` of
commit 7d12ab0 the loop bench at ff stopped in its tables with band 6 tap 10
locking at 222.7 ps, outside the 0 to 204.4 ps fine range. Latency runs of
that corner's deck by hand (not kept) measured the fixed path at 366.6,
367.0 and 368.0 ps at tap 11 code 11, tap 10 code 11 and tap 11 code 17, but
256.6 ps at tap 10 code 17, the run the bench had kept. With the codes
written out, F0 and F4 inside retime rose only at the second toggle, so the
first codes were never loaded and the step ran from code 0 to code 25. The
toggle synchroniser in retime has no reset, and APPLY_REQ rose at 1.3
periods, before MUXOUT had clocked it, so the operating point's state could
swallow the toggle. The first toggle now waits for the first CLK_LOGIC edge
after three periods, the second for the first after 11.05, and the deck runs
20 cycles. The same run of tap 10 code 17 then read 365.6 ps. The bench also
stops when the step moves the path by more than one and a half times the fine
table's step or by less than half of it
(`test_latency_with_the_first_toggle_lost_fails` and
`test_latency_step_unlike_the_table_fails`).

**A gap at the detector's turn in two mismatch samples.** In the same run
samples 11 and 16 of the model bench at tt stopped with 1.03 and 1.34 ps
uncovered at the detector's turn after the fill. The ramps' skews landed up
to 6 ps from where they were aimed and 0.15 to 0.8 ps apart for 0.5 ps
steps (sample 16's last dense ramp, read again from its saved waves). Up to
three fills now run, each at half the last one's step and aimed back by the
median error of the last one's landing
(`test_fill_aimed_by_where_the_last_one_landed`).

## Tools

**d_cosim arguments.** ngspice reads `=` inside a `sim_args` string as a
parameter assignment. The logic wrapper takes its file names as
`+schedule+NAME` and `+log+NAME`.

**Unknown values on clock edges.** An adc_bridge with in_low below in_high
puts out an unknown value while its input crosses the band, and Icarus takes
0 to x and x to 1 as two rising edges. The divided clock then ran at half its
period. Every bridge into the logic has in_low equal to in_high.

**One Verilog simulation a deck.** A second d_cosim instance in one ngspice run
stops with "This VVP simulation has already run". The debugging deck therefore
compiles the logic and the behavioural plant into one top.
