# Sweeps beyond CI

CI judges every row at tt, ss and ff, and a few rows at the slow and cold
crossing. The runs below go further and are made by hand or by `make sweep`.
Each section gives the command, the date and the commit it ran on.

## Blocks at the crossings

The block decks in `benches/blocks/` run on the schematics of every cell,
so the drawn mux16 and fine cell are simulated here without their wires.
Besides tt, ss and ff, `burtap.blocks` knows fourteen crossings of the
specification's ranges:

| Corner | Process | Supply (V) | Temperature (°C) | Passives |
| --- | --- | --- | --- | --- |
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs |
| ss_fast_passives | ss | 1.14 | 125 | bcs |
| ff_slow_passives | ff | 1.26 | -40 | wcs |
| sf | sf | 1.2 | 27 | typ |
| fs | fs | 1.2 | 27 | typ |
| sf_cold_low | sf | 1.14 | -40 | typ |
| sf_cold_high | sf | 1.26 | -40 | bcs |
| sf_hot_low | sf | 1.14 | 125 | wcs |
| sf_hot_high | sf | 1.26 | 125 | typ |
| fs_cold_low | fs | 1.14 | -40 | typ |
| fs_cold_high | fs | 1.26 | -40 | bcs |
| fs_hot_low | fs | 1.14 | 125 | wcs |
| fs_hot_high | fs | 1.26 | 125 | typ |

Each block was run once on its shortest deck. Blocks without a deck of their
own are exercised by the decks that include them:

| Block | Deck |
| --- | --- |
| rx | `rx` |
| dstage, dline | `rx` (the whole line on RX_CLK) and the retime decks |
| div4 | `div4`, and `rx` as a load on RX_CLK |
| bbpd | `bbpd` and `bbpd_held`, and `rx` as a load on RX_CLK with D held low |
| mon_xor | `rx` as a load on RX_CLK, and the retime decks inside burtap_core |
| tapbuf, mux16 | `fine_drive` at every corner, the retime decks, and `mux16` at six corners in an earlier run |
| fine, dac | `fine_drive` |
| retime, bandchk | `retime_up_600`, `retime_down_600`, `retime_up_480` and `retime_down_480` (the whole core) |
| mon_avg, mon_ladder, mon_cmp | no deck includes them, so they were not run |

The runs were made on 2026-12-22 with `build/venv/bin/python -m
burtap.blocks`, one run at a time on each of two cores, on the schematic of
every block, mux16 included:

| Decks | Options | Commit | Corners |
| --- | --- | --- | --- |
| `rx`, `bbpd_held` | `--crossings -j 1` | df10da9 | all seventeen |
| `bbpd` | `--corner tt --corner ss --corner ff -j 1` | df10da9 | tt, ss and ff |
| `bbpd`, `div4`, `fine_drive` | `--crossings -j 1` | 68065bc | all seventeen |
| `retime_up_600`, `retime_down_600` | `--corner NAME` | df10da9 | all seventeen |
| `retime_up_480`, `retime_down_480` | `--corner NAME` | df10da9 | ss_cold |

Commit df10da9 changes only the detector's TAIL bleed from 68065bc (Design
failures, Detector's inner nodes with D held), so the `div4` and
`fine_drive` decks, which hold no detector, are the same on both. The retime
decks were run one deck and corner at a time through the runner's own
`run_one`, which is what `--corner NAME DECK` does, two at a time. The
480 MHz decks were left out at tt, ss and ff, where the retime bench runs
them in CI on the extracted mux16.

### Receiver (`rx`)

Delays run from EXT_CLK at 0.6 V to RX_CLK at VDD/2 with 0.4 V pp at
533 MHz.

| Corner | Rising delay (ps) | Falling delay (ps) | Duty cycle (%) |
| --- | --- | --- | --- |
| tt | 145.6 | 145.4 | 50.0 |
| ss | 214.6 | 217.8 | 50.2 |
| ff | 90.6 | 88.6 | 49.9 |
| ss_cold | 227.7 | 231.8 | 50.2 |
| ff_hot_low | 119.0 | 118.0 | 50.0 |
| ss_fast_passives | 198.7 | 202.7 | 50.2 |
| ff_slow_passives | 107.7 | 104.9 | 49.9 |
| sf | 146.6 | 140.4 | 49.7 |
| fs | 144.7 | 151.7 | 50.4 |
| sf_cold_low | 171.6 | 166.0 | 49.7 |
| sf_cold_high | 121.0 | 114.2 | 49.7 |
| sf_hot_low | 169.3 | 163.7 | 49.7 |
| sf_hot_high | 133.4 | 126.9 | 49.7 |
| fs_cold_low | 170.4 | 176.6 | 50.3 |
| fs_cold_high | 118.3 | 123.8 | 50.3 |
| fs_hot_low | 169.1 | 175.6 | 50.3 |
| fs_hot_high | 131.6 | 137.9 | 50.3 |

Every corner finds its operating point. At fs_cold_high the deck found none
before the detector's inner nodes had paths, because it holds D low and SD
was left to leakage (Design failures, Detector's inner nodes with D held).
At the corners that the run of commit 53a71c9 also reached, the delays are
the same within 0.2 ps.

### Detector (`bbpd`, `bbpd_held`)

The `bbpd` deck clocks four detectors whose D is held at a rail, two from a
clock that is high at the operating point and two from one that is low, and
slides D past CLK on a fifth, from 10 ps early to 10 ps late in 0.5 ps steps.
Its inputs are ideal sources with 50 ps edges, so the turn is the detector's
own, at its pins. The loop's offset, with the receiver and the fine cell in
front, is the model bench's. The decision time runs from CLK at VDD/2 to ON
or OP at VDD/2. On the cell of commit df10da9:

| Corner | EARLY, D held low (V) | EARLY, D held high (V) | Turn (ps) | Span (ps) | Decision, D 9 ps early (ps) | Decision, D 10 ps late (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 9.9e-08 | 1.20 | -1.75 | 0.00 | 104.2 | 108.2 |
| ss | 6.9e-07 | 1.14 | -2.75 | 0.00 | 154.5 | 154.6 |
| ff | 1.3e-07 | 1.26 | -1.75 | 0.00 | 76.3 | 81.9 |

On the cell of commit 68065bc, whose TAIL bleed stayed on with CLK high,
the deck ran at all seventeen corners. EARLY read below 20 uV with D held
low and at VDD with D held high at every corner, the turn lay between -2.75
and -1.75 ps with a single change of EARLY (span 0), and the slowest
decision, 154.5 ps at ss and ss_fast_passives, leaves most of the 938 ps
before the falling CLK edge takes it. The crossings were not run again on
df10da9.

The `bbpd_held` deck ties CLK and D of four detectors to the rails and
finds every operating point. Below are SD, ON and OP with CLK high and D
low, the state that had no path, and TAIL with CLK low. With D low TAIL is
a stack node between three off NMOS, and the leakage of XND and XNR into it
falls as it rises, so it rests where it did before, at 80 to 143 mV. With D
high XND charges it from SD, and XPKT holds it at 0.68 to 0.88 V, where it
reached 1.00 to 1.14 V before.

| Corner | SD (V) | ON (V) | OP (mV) | TAIL, D low (mV) | TAIL, D high (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 1.200 | 1.200 | 0.001 | 106 | 0.774 |
| ss | 1.140 | 1.140 | 0.004 | 143 | 0.759 |
| ff | 1.260 | 1.260 | 0.001 | 80 | 0.808 |
| ss_cold | 1.140 | 1.140 | 0.000 | 103 | 0.694 |
| ff_hot_low | 1.139 | 1.140 | 0.067 | 123 | 0.781 |
| ss_fast_passives | 1.140 | 1.140 | 0.004 | 143 | 0.759 |
| ff_slow_passives | 1.260 | 1.260 | 0.001 | 80 | 0.808 |
| sf | 1.200 | 1.200 | 0.001 | 112 | 0.746 |
| fs | 1.200 | 1.200 | 0.001 | 103 | 0.801 |
| sf_cold_low | 1.140 | 1.140 | 0.000 | 90 | 0.677 |
| sf_cold_high | 1.260 | 1.260 | 0.000 | 92 | 0.764 |
| sf_hot_low | 1.140 | 1.140 | 0.022 | 131 | 0.742 |
| sf_hot_high | 1.260 | 1.260 | 0.021 | 134 | 0.828 |
| fs_cold_low | 1.140 | 1.140 | 0.000 | 81 | 0.731 |
| fs_cold_high | 1.260 | 1.260 | 0.000 | 82 | 0.817 |
| fs_hot_low | 1.139 | 1.140 | 0.022 | 126 | 0.797 |
| fs_hot_high | 1.259 | 1.260 | 0.021 | 128 | 0.884 |

### Divider (`div4`)

The divider must divide by four at 480, 600 and 900 MHz, starting from
an operating point with RX_CLK high. The delays run from the RX_CLK rise
to the CLK_LOGIC edge it causes, at 600 MHz. The figures are the same as
in the run of commit 53a71c9 at the corners it reached.

| Corner | Divides by four | Rising delay (ps) | Falling delay (ps) |
| --- | --- | --- | --- |
| tt | yes | 239.9 | 290.4 |
| ss | yes | 337.6 | 400.7 |
| ff | yes | 180.2 | 216.7 |
| ss_cold | yes | 336.9 | 398.1 |
| ff_hot_low | yes | 227.9 | 269.0 |
| ss_fast_passives | yes | 331.5 | 394.1 |
| ff_slow_passives | yes | 183.4 | 220.0 |
| sf | yes | 247.2 | 293.4 |
| fs | yes | 235.2 | 288.6 |
| sf_cold_low | yes | 285.9 | 331.7 |
| sf_cold_high | yes | 219.4 | 260.4 |
| sf_hot_low | yes | 284.9 | 334.6 |
| sf_hot_high | yes | 233.7 | 277.6 |
| fs_cold_low | yes | 263.5 | 322.4 |
| fs_cold_high | yes | 207.4 | 255.8 |
| fs_hot_low | yes | 273.0 | 327.3 |
| fs_hot_high | yes | 226.9 | 273.4 |

### Fine cell and DAC (`fine_drive`)

VFINE at the two end codes, the DAC's output resistance there with
10 uA drawn, and MUXOUT's rise from 20 to 80%.

| Corner | VFINE at code 0 (V) | VFINE at code 31 (V) | Output resistance, code 0 (ohm) | Code 31 (ohm) | MUXOUT rise (ps) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.380 | 0.669 | 688 | 545 | 60.1 |
| ss | 0.385 | 0.632 | 733 | 693 | 84.7 |
| ff | 0.388 | 0.724 | 545 | 444 | 44.9 |
| ss_cold | 0.307 | 0.548 | 793 | 622 | 70.9 |
| ff_hot_low | 0.430 | 0.709 | 648 | 554 | 62.2 |
| ss_fast_passives | 0.390 | 0.625 | 717 | 642 | 82.8 |
| ff_slow_passives | 0.386 | 0.731 | 594 | 485 | 46.0 |
| sf | 0.370 | 0.648 | 695 | 561 | 57.9 |
| fs | 0.389 | 0.690 | 673 | 524 | 63.4 |
| sf_cold_low | 0.317 | 0.565 | 756 | 584 | 59.0 |
| sf_cold_high | 0.364 | 0.662 | 604 | 490 | 49.3 |
| sf_hot_low | 0.396 | 0.654 | 810 | 670 | 71.4 |
| sf_hot_high | 0.448 | 0.751 | 681 | 572 | 61.4 |
| fs_cold_low | 0.334 | 0.606 | 732 | 546 | 64.2 |
| fs_cold_high | 0.380 | 0.703 | 599 | 461 | 53.3 |
| fs_hot_low | 0.416 | 0.696 | 720 | 624 | 77.2 |
| fs_hot_high | 0.468 | 0.793 | 652 | 536 | 66.6 |

At ss_cold VFINE sits about 80 mV lower than at ss over the whole range,
and at sf_cold_low and fs_cold_low about 60 and 45 mV lower than at tt at
code 0, which is where the fine range collapses (Design failures, Fine range
at ss and -40 °C). The deck has no row of its own, so it shows the cause
rather than a miss. The corners of the run of commit a69fb76 read the same
within 1 ohm.

### Multiplexer (`mux16`)

Not run again here. These figures come from an earlier run on commit
53a71c9 (`--crossings -j 1 rx div4 mux16 fine_drive`, stopped during
mux16 to free its core) and `--corner ss_fast_passives` on commit 247def8. The deck is the longest of these, so the other
crossings were left to `fine_drive`, which passes a tap edge through mux16
at every corner. Delays run from a tap to MUXOUT, the largest of the sixteen
taps, and the spread is of the rising delays. The taps switch together from
identical line stages and the schematic has no wires, so the spread reads far
below the drawn block's own row.

| Corner | Rising delay (ps) | Rising spread (ps) | Falling delay (ps) |
| --- | --- | --- | --- |
| tt | 214.2 | 0.014 | 212.3 |
| ss | 317.9 | 0.033 | 306.5 |
| ff | 150.8 | 0.004 | 146.9 |
| ss_cold | 306.0 | 0.016 | 305.1 |
| ff_hot_low | 194.2 | 0.016 | 182.9 |
| ss_fast_passives | 304.4 | 0.036 | 294.7 |

### Select timing (`retime_*`)

These decks run the whole core (receiver, line, tap buffers, multiplexer,
fine cell, DAC, retime, band check, detector, divider and the monitor's XOR)
through a swap up and a swap down. At tt they take the band of the typical
tables, and a crossing takes the band of its supply (band 0 at 1.14 V, 3 at
1.2 V and 6 at 1.26 V). The window is tau + 50 ps to T/2 - tau - 50 ps, the
t_s margin is t_s's distance to its nearer end, and the enable margin is the
same for the first and the last enable that moves. The least of the two
swaps is given.

At 600 MHz:

| Corner | t_s, up (ps) | t_s, down (ps) | Window, up (ps) | Window, down (ps) | Least t_s margin (ps) | Least enable margin (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 396.3 | 396.2 | 152.3 to 681.0 | 190.6 to 642.8 | 205.6 | 168.3 |
| ss | 558.9 | 558.6 | 138.2 to 695.2 | 190.3 to 643.0 | 84.4 | 82.2 |
| ff | 286.7 | 286.7 | 162.7 to 670.7 | 189.3 to 644.0 | 97.4 | 69.3 |
| ss_cold | 554.8 | 554.4 | 136.9 to 696.4 | 182.2 to 651.1 | 96.7 | 94.7 |
| ff_hot_low | 357.9 | 357.6 | 105.7 to 727.6 | 138.7 to 694.6 | 218.9 | 183.0 |
| ss_fast_passives | 551.8 | 551.3 | 135.9 to 697.4 | 186.9 to 646.4 | 95.0 | 92.7 |
| ff_slow_passives | 290.1 | 289.8 | 177.0 to 656.3 | 204.6 to 628.7 | 85.2 | 58.4 |
| sf | 390.4 | 390.2 | 151.0 to 682.3 | 182.5 to 650.8 | 207.7 | 174.9 |
| fs | 401.1 | 401.1 | 152.4 to 680.9 | 198.2 to 635.2 | 202.9 | 161.0 |
| sf_cold_low | no operating point | 441.3 | | | | |
| sf_cold_high | 343.0 | 343.0 | 190.3 to 643.1 | 217.6 to 615.7 | 125.4 | 96.6 |
| sf_hot_low | 443.2 | 442.9 | 123.4 to 709.9 | 158.3 to 675.1 | 232.1 | 230.5 |
| sf_hot_high | 362.2 | 362.3 | 201.3 to 632.0 | 234.5 to 598.9 | 127.8 | 95.3 |
| fs_cold_low | 452.7 | 452.4 | 115.9 to 717.4 | 161.2 to 672.1 | 219.8 | 217.9 |
| fs_cold_high | 351.8 | 351.8 | 198.0 to 635.3 | 236.1 to 597.2 | 115.7 | 80.4 |
| fs_hot_low | 454.2 | 454.0 | 117.1 to 716.2 | 169.0 to 664.3 | 210.4 | 208.1 |
| fs_hot_high | 371.7 | 371.6 | 211.1 to 622.3 | 257.1 to 576.3 | 114.6 | 72.3 |

At 480 MHz:

| Corner | t_s, up (ps) | t_s, down (ps) | Window, up (ps) | Window, down (ps) | Least t_s margin (ps) | Least enable margin (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 555.5 | 555.2 | 181.8 to 859.9 | 227.6 to 814.0 | 258.9 | 257.2 |

Every run that found its operating point keeps at least 58.4 ps of enable
margin, the least at ff_slow_passives, as in the run of commit 247def8.

### Misses

`retime_up_600` finds no operating point at sf_cold_low. RX_CLK and CLK360
rest high there, and the detector's latch sits at its balance point
(Design failures, The detector's balance point in the whole core). Every
other run found its operating point and every measure.

These were not run in this sweep, for lack of time:

- the 480 MHz retime decks at ff_hot_low, ss_fast_passives, ff_slow_passives, sf, fs, sf_cold_low, sf_cold_high, sf_hot_low, sf_hot_high, fs_cold_low, fs_cold_high, fs_hot_low and fs_hot_high
- the `bbpd` deck at the crossings on the cell of commit df10da9 (they ran on 68065bc)
- the `mux16` deck

mon_avg, mon_ladder and mon_cmp have no deck.

## Benches at ss, 1.14 V and -40 °C

Each bench was run as `signoff sim signoff/burtap.toml BENCH --corner ss
--at temp=-40 --samples 0 -j 1 --out build/signoff/cross-BENCH-sscold` on
2026-12-22, with mux16 and fine extracted and no `itl1`, `rshunt` or `gmin`
option in any deck. The mismatch samples were left out.

| Bench | Commit | Operating points | Result |
| --- | --- | --- | --- |
| model | 7df9771 | taps, fine and detector decks found; the whole-core latency deck found none | no figure |
| model | dc654e4 | every deck found, the latency deck included (latency 4 cycles) | stopped on a start-up at 600 MHz with no lock within 4096 reference cycles, fine range 70.7 ps |
| line | 7df9771 | found in both decks | stopped on the fine sweep, whose delay does not grow from code 0 to code 1 |
| swap | 247def8 | path tables' deck found | stopped before its transistor deck: no band has a tap that locks inside the fine range |
| ripple | b248352 | found in its path deck | 47.3 ps pp of CLK360 under the 12 mV ripple, against at most 45 ps |
| loop | e4d615c | taps, fine and detector decks found | stopped before its latency deck: no tap of band 1 locks inside the fine range |

The latency deck's missing operating point at 7df9771 was the stall timer in
retime. With the timer resting at VSS (dc654e4, run folder
`build/signoff/stall-model-sscold`) the deck finds it, and the model bench
then stops on the fine range like the line, swap and loop benches. That range
is about 70 ps at this crossing (Design failures, Stall timer at the
operating point and Fine range at ss and -40 °C). The loop bench would run
the same latency deck as the model bench next, and was not rerun. The ripple bench runs to its end and misses its
row by 2.3 ps. Before the divider was mended, the model bench's fine and
detector deck found no operating point here either.

## Fine steps at the process skews

The fine cell's delay must rise evenly with the code at every corner the
specification allows, not only at tt, ss and ff. Calibration measures the
ratio of coarse step to fine step at the code where the loop happens to be, so
a curve that bends gives a different ratio at each end and a swap that lands
off its target. We therefore run the fine table at thirteen corners: tt, ss
(1.14 V, 125 °C), ss at -40 °C, ff (1.26 V, -40 °C), ff at 1.14 V and 125 °C,
and sf and fs at each end of temperature and supply.

| Corner | Process | Supply (V) | Temperature (°C) | Passives |
| --- | --- | --- | --- | --- |
| tt | tt | 1.2 | 27 | typ |
| ss | ss | 1.14 | 125 | wcs |
| ss_cold | ss | 1.14 | -40 | wcs |
| ff | ff | 1.26 | -40 | bcs |
| ff_hot_low | ff | 1.14 | 125 | bcs |
| sf_cold_low, fs_cold_low | sf, fs | 1.14 | -40 | typ |
| sf_cold_high, fs_cold_high | sf, fs | 1.26 | -40 | bcs |
| sf_hot_low, fs_hot_low | sf, fs | 1.14 | 125 | wcs |
| sf_hot_high, fs_hot_high | sf, fs | 1.26 | 125 | typ |

The passives go with the process at ss and ff. At sf and fs the process
points neither way, so they go with temperature and supply where both point
the same way and stay typical where they point apart. The corners are kept
in `burtap/blocks.py` beside the other crossings.

### How the tables are made

`python -m benches.blocks.fine_steps -j 3`, the last step of `make sweep`,
runs two block testbenches at each corner, three at a time:

- `fine.sp` drives MUXOUT through a tap buffer and the multiplexer and
  steps the DAC through all 32 codes, two cycles each at 533 MHz. The delay
  from MUXOUT to CLK360 is read on the last rising edge of each code, and
  VFINE is its mean over the last whole cycle.
- `dline.sp` gives RX_CLK to every tap of all eight bands, each band on its
  own receiver and line with a static code.

Both decks simulate the schematic of every block from `cells/`, the
multiplexer and the fine cell included, which the sign-off benches take from
their extracted layouts instead. Each deck is written by a script of the same
name (`fine_table.py`, `dline_table.py`).

The coarse step is the largest tap spacing of any band that serves 480 to
600 MHz at that corner, that is, whose line delay lies within 1.05T to 1.3T
somewhere in that range (the rule of the `fine_over_coarse` row). The swap
jump is `burtap.measure.swap_error` against every tap spacing of those bands,
with every ratio that calibration can find in the fine table, and the worst is
given with the spacing it came from. A corner misses when any of these holds:

| Figure | Miss |
| --- | --- |
| Largest fine step | 20 ps or more |
| Delay against code | falls or stays flat at any code |
| Fine range | under 186 ps |
| Fine range over the coarse step | under 1.1 |
| Swap jump | over 25 ps, or no swap because the range is under the coarse step |

The script prints a table for each corner (VFINE, the delay and each step),
then its misses. Once every corner has printed it exits with status 3 if any
corner missed, and with status 1 if a run failed or a measure is missing. It
writes the tables below to `build/fine_steps/tables.md` and the curves to
`build/plots/fine_steps.png`. `make plots` writes the same plot to
`doc/plots/fine_steps.png`.

The block decks of `make sweep`'s first step leave out these two, so that
each runs once. The other crossings of `burtap/blocks.py` (sf and fs at 1.2 V
and 27 °C, and ss and ff with the opposite passives) are not in this sweep,
and `--corner NAME` runs any of them.

At tt the dline deck's tap spacings in band 4 lie within 1.4 ps of those the
line bench measures on the whole path (`signoff sim signoff/burtap.toml line
--corner tt`, mux16 and fine extracted). Its band delays are 14 to 24 ps
shorter, 16.5 of the 20.2 ps in band 4 at TAP1, since the detector, divider
and monitor are left off RX_CLK.

### Present DAC

Run on 2026-12-22 from 15:08 to 15:46 UTC at commit 89f7cbd, with the DAC of
that commit (the NMOS follower on a string from VDD), by
`python -m benches.blocks.fine_steps -j 3`, schematic of every block. It took
38.3 minutes and 108.0 CPU-minutes on a machine shared with two other
workers' runs. The step's code is the lower of its two codes, so 0 is the
step from code 0 to code 1.

| Corner | Process, supply, temperature, passives | VFINE code 0 to 31 (mV) | Fine range (ps) | Range over coarse step | Largest step (ps, code) | Smallest step (ps, code) | Coarse step (ps) | Swap jump (ps) | Ratios | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt, 1.2 V, 27 C, typical passives | 380 to 670 | 262.0 | 1.59 | 9.2 (22) | 7.3 (0) | 164.6 | 10.4 | 14 to 20 | yes |
| ss | ss, 1.14 V, 125 C, wcs passives | 385 to 633 | 336.6 | 2.09 | 12.3 (0) | 9.5 (23) | 161.1 | 14.3 | 10 to 15 | yes |
| ss_cold | ss, 1.14 V, -40 C, wcs passives | 307 to 549 | 79.8 | 0.51 | 6.7 (30) | 0.2 (0) | 156.8 | not measured |  | no |
| ff | ff, 1.26 V, -40 C, bcs passives | 388 to 725 | 215.1 | 1.46 | 7.6 (8) | 6.0 (0) | 147.1 | 6.4 | 15 to 21 | yes |
| ff_hot_low | ff, 1.14 V, 125 C, bcs passives | 430 to 709 | 302.9 | 1.87 | 22.7 (0) | 6.9 (23) | 161.7 | 67.2 | 8 to 21 | no |
| sf_cold_low | sf, 1.14 V, -40 C, typical passives | 317 to 566 | 86.6 | 0.53 | 5.9 (30) | 0.5 (0) | 162.7 | not measured |  | no |
| sf_cold_high | sf, 1.26 V, -40 C, bcs passives | 364 to 663 | 133.8 | 0.81 | 6.7 (30) | 1.5 (0) | 164.3 | not measured |  | no |
| sf_hot_low | sf, 1.14 V, 125 C, wcs passives | 396 to 654 | 269.8 | 1.59 | 12.1 (0) | 7.1 (23) | 169.3 | 26.4 | 13 to 21 | no |
| sf_hot_high | sf, 1.26 V, 125 C, typical passives | 448 to 751 | 272.7 | 1.73 | 15.4 (0) | 6.7 (23) | 157.4 | 47.2 | 10 to 21 | no |
| fs_cold_low | fs, 1.14 V, -40 C, typical passives | 334 to 606 | 237.6 | 1.53 | 10.5 (30) | 3.3 (0) | 155.6 | 62.3 | 12 to 23 | no |
| fs_cold_high | fs, 1.26 V, -40 C, bcs passives | 380 to 704 | 261.1 | 1.68 | 9.4 (22) | 6.0 (0) | 155.4 | 20.2 | 13 to 19 | yes |
| fs_hot_low | fs, 1.14 V, 125 C, wcs passives | 416 to 697 | 422.0 | 2.55 | 31.0 (0) | 9.6 (23) | 165.8 | 97.2 | 5 to 16 | no |
| fs_hot_high | fs, 1.26 V, 125 C, typical passives | 468 to 794 | 385.9 | 2.52 | 30.8 (0) | 8.7 (23) | 153.3 | 89.5 | 5 to 16 | no |

Nine of the thirteen corners miss. In the cold the range collapses at low
supply and at sf, down to 79.8 ps at ss_cold, where VFINE spans 307 to
549 mV against 385 to 633 mV at ss and the lowest codes barely move the delay
(0.2 to 1.5 ps from code 0 to 1). At fs_cold_low the steps still grow from
3.3 ps at code 0 to 10.5 ps at the top, so calibration finds ratios from 12 to
23 and a swap misses by 62.3 ps. In the heat the curve bends the other way.
The first step reaches 22.7 ps at ff_hot_low and 31.0 ps at fs_hot_low against
about 10 ps above code 20, so calibration finds ratios from 5 to 16 at
fs_hot_low and a swap lands up to 97.2 ps off. Only tt, ss, ff and
fs_cold_high meet every figure.

Steps in ps, by code:

| Code | tt | ss | ss_cold | ff | ff_hot_low | sf_cold_low | sf_cold_high | sf_hot_low | sf_hot_high | fs_cold_low | fs_cold_high | fs_hot_low | fs_hot_high |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 to 1 | 7.3 | 12.3 | 0.2 | 6.0 | 22.7 | 0.5 | 1.5 | 12.1 | 15.4 | 3.3 | 6.0 | 31.0 | 30.8 |
| 1 to 2 | 7.4 | 12.1 | 0.3 | 6.7 | 19.1 | 0.7 | 1.7 | 11.6 | 14.3 | 3.9 | 6.3 | 26.7 | 25.2 |
| 2 to 3 | 7.6 | 11.8 | 0.3 | 6.6 | 16.2 | 0.8 | 2.1 | 10.9 | 13.0 | 4.2 | 6.7 | 22.9 | 21.2 |
| 3 to 4 | 7.7 | 11.4 | 0.4 | 6.5 | 14.3 | 0.9 | 2.2 | 10.3 | 11.9 | 4.4 | 7.0 | 20.0 | 18.2 |
| 4 to 5 | 7.8 | 11.3 | 0.5 | 6.9 | 12.7 | 1.0 | 2.3 | 9.9 | 11.2 | 4.8 | 7.2 | 18.1 | 16.3 |
| 5 to 6 | 7.7 | 11.0 | 0.6 | 6.8 | 11.5 | 1.2 | 2.3 | 9.5 | 10.4 | 4.9 | 7.3 | 16.3 | 14.7 |
| 6 to 7 | 7.9 | 11.0 | 0.7 | 6.7 | 10.8 | 1.4 | 2.6 | 9.3 | 9.9 | 5.3 | 7.8 | 15.2 | 13.7 |
| 7 to 8 | 8.3 | 11.1 | 0.8 | 7.2 | 10.4 | 1.5 | 2.9 | 9.2 | 9.7 | 5.6 | 8.1 | 14.6 | 13.1 |
| 8 to 9 | 8.9 | 11.8 | 1.1 | 7.6 | 10.4 | 1.7 | 3.1 | 9.6 | 9.8 | 6.3 | 8.7 | 14.6 | 13.1 |
| 9 to 10 | 8.6 | 11.2 | 1.2 | 7.2 | 9.5 | 1.7 | 3.1 | 9.0 | 9.0 | 6.4 | 8.6 | 13.3 | 12.0 |
| 10 to 11 | 8.4 | 10.9 | 1.3 | 7.0 | 8.9 | 1.7 | 3.5 | 8.6 | 8.5 | 6.4 | 8.5 | 12.5 | 11.2 |
| 11 to 12 | 8.6 | 10.9 | 1.5 | 7.3 | 8.8 | 1.9 | 3.5 | 8.6 | 8.4 | 6.9 | 8.7 | 12.2 | 11.0 |
| 12 to 13 | 8.4 | 10.7 | 1.6 | 7.0 | 8.4 | 2.1 | 3.6 | 8.3 | 8.0 | 7.1 | 8.7 | 11.5 | 10.4 |
| 13 to 14 | 8.5 | 10.5 | 1.7 | 6.8 | 8.1 | 2.2 | 4.0 | 8.1 | 7.7 | 7.3 | 8.8 | 11.4 | 10.2 |
| 14 to 15 | 8.8 | 10.7 | 1.9 | 7.2 | 8.1 | 2.3 | 4.0 | 8.2 | 7.7 | 7.8 | 9.0 | 11.4 | 10.2 |
| 15 to 16 | 8.8 | 10.7 | 2.2 | 7.2 | 7.9 | 2.4 | 4.5 | 8.1 | 7.7 | 8.2 | 9.0 | 11.1 | 10.1 |
| 16 to 17 | 8.7 | 10.5 | 2.3 | 6.9 | 7.8 | 2.7 | 4.4 | 8.0 | 7.5 | 8.4 | 8.9 | 10.8 | 9.8 |
| 17 to 18 | 9.0 | 10.8 | 2.6 | 7.1 | 8.1 | 3.0 | 4.9 | 8.2 | 7.7 | 8.9 | 9.2 | 11.1 | 10.1 |
| 18 to 19 | 8.6 | 10.5 | 2.7 | 7.0 | 7.7 | 2.9 | 4.9 | 7.9 | 7.2 | 8.8 | 8.9 | 10.7 | 9.6 |
| 19 to 20 | 8.9 | 10.7 | 3.1 | 7.1 | 7.8 | 3.3 | 5.3 | 8.0 | 7.6 | 9.3 | 9.1 | 10.9 | 9.8 |
| 20 to 21 | 8.7 | 10.5 | 3.3 | 6.8 | 7.6 | 3.5 | 5.3 | 7.9 | 7.4 | 9.4 | 8.9 | 10.5 | 9.6 |
| 21 to 22 | 9.1 | 10.9 | 3.6 | 7.3 | 8.0 | 3.8 | 5.9 | 8.3 | 7.6 | 10.0 | 9.3 | 11.0 | 9.9 |
| 22 to 23 | 9.2 | 10.9 | 4.1 | 7.3 | 8.0 | 4.2 | 5.8 | 8.3 | 7.6 | 10.2 | 9.4 | 11.1 | 10.1 |
| 23 to 24 | 8.0 | 9.5 | 3.7 | 6.2 | 6.9 | 3.8 | 5.6 | 7.1 | 6.7 | 9.0 | 8.3 | 9.6 | 8.7 |
| 24 to 25 | 9.0 | 10.8 | 4.6 | 7.2 | 7.7 | 4.4 | 6.2 | 8.0 | 7.5 | 10.2 | 9.2 | 10.7 | 9.8 |
| 25 to 26 | 8.9 | 10.6 | 4.9 | 7.1 | 7.8 | 4.8 | 6.3 | 8.0 | 7.4 | 10.2 | 9.1 | 10.7 | 9.7 |
| 26 to 27 | 8.5 | 10.1 | 5.0 | 6.7 | 7.4 | 4.6 | 6.3 | 7.7 | 7.0 | 9.8 | 8.7 | 10.1 | 9.3 |
| 27 to 28 | 8.9 | 10.6 | 5.6 | 7.1 | 7.7 | 5.3 | 6.5 | 8.0 | 7.5 | 10.3 | 9.2 | 10.7 | 9.8 |
| 28 to 29 | 8.7 | 10.5 | 5.8 | 7.0 | 7.5 | 5.3 | 6.6 | 7.8 | 7.3 | 10.2 | 9.0 | 10.6 | 9.6 |
| 29 to 30 | 8.2 | 9.7 | 5.7 | 6.5 | 7.2 | 5.3 | 6.3 | 7.3 | 6.8 | 9.6 | 8.4 | 9.9 | 8.9 |
| 30 to 31 | 9.0 | 10.7 | 6.7 | 7.1 | 7.9 | 5.9 | 6.7 | 8.1 | 7.5 | 10.5 | 9.2 | 10.8 | 9.7 |

## DAC settling across the mid-scale carry

`build/venv/bin/python -m burtap.blocks dac_settle -j 3` on 2026-12-22, commit
0bf4200, schematic of every block. The deck changes all five code bits 380 ps
ahead of a tap edge and reads the first CLK360 edge after the change against
the settled delay, in ps. The plan asks 2 ps.

| Change | tt | ss | ff |
| --- | --- | --- | --- |
| 0 to 31 | 0.76 | 2.06 | 0.20 |
| 31 to 0 | 0.06 | 0.53 | 0.18 |
| 15 to 16 | 9.37 | 15.56 | 4.63 |
| 16 to 15 | 1.36 | 2.09 | 1.07 |
| DAC power (mW) | 0.231 | 0.172 | 0.307 |

The carry up misses at every corner. The DAC's own bit buffers are sized to
their loads and differ in delay, so for a moment the tree selects a code far
from both ends of the change, and VFINE has to come back from it. The miss stands in
`signoff/pending`.
