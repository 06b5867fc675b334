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
| model | ebe4f40 | every deck found | lock in 524 cycles, fine range 217.5 ps, static phase error 18.3 ps, search window margin 5.2 % of T |
| ripple | ebe4f40 | found in its path deck | 46.95 ps pp of CLK360, against at most 45 ps |

The latency deck's missing operating point at 7df9771 was the stall timer in
retime. With the timer resting at VSS (dc654e4, run folder
`build/signoff/stall-model-sscold`) the deck finds it, and the model bench
then stops on the fine range like the line, swap and loop benches. That range
is about 70 ps at this crossing (Design failures, Stall timer at the
operating point and Fine range at ss and -40 °C). The loop bench would run
the same latency deck as the model bench next, and was not rerun. The ripple bench runs to its end and misses its
row by 2.3 ps. Before the divider was mended, the model bench's fine and
detector deck found no operating point here either. With the
current-steering DAC (ebe4f40, run folders `build/signoff/dac2-model-sscold`
and `build/signoff/dac2-ripple-sscold`) the model bench runs to its figures
and meets them, and the ripple bench still misses by 1.95 ps.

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

Run on 2026-12-22 from 22:18 to 23:17 UTC at commit ebe4f40, with the
current-steering DAC of that commit, by `python -m benches.blocks.fine_steps
-j 2`, schematic of every block. The working copy differed from the commit
only in a comment of `dac_settle.sp`. It took 58.9 minutes and 113.8
CPU-minutes on a machine running other simulations beside it. The step's code
is the lower of its two codes, so 0 is the step from code 0 to code 1.

| Corner | Process, supply, temperature, passives | VFINE code 0 to 31 (mV) | Fine range (ps) | Range over coarse step | Largest step (ps, code) | Smallest step (ps, code) | Coarse step (ps) | Swap jump (ps) | Ratios | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt, 1.2 V, 27 C, typical passives | 494 to 733 | 277.8 | 1.69 | 12.3 (3) | 8.2 (4) | 164.6 | 12.8 | 13 to 19 | yes |
| ss | ss, 1.14 V, 125 C, wcs passives | 462 to 621 | 252.6 | 1.57 | 10.6 (3) | 7.1 (4) | 161.1 | 11.4 | 14 to 21 | yes |
| ss_cold | ss, 1.14 V, -40 C, wcs passives | 508 to 667 | 227.7 | 1.45 | 8.2 (3) | 5.7 (4) | 156.9 | 15.2 | 14 to 22 | yes |
| ff | ff, 1.26 V, -40 C, bcs passives | 510 to 823 | 249.3 | 1.70 | 11.6 (3) | 7.1 (30) | 147.1 | 19.0 | 13 to 19 | yes |
| ff_hot_low | ff, 1.14 V, 125 C, bcs passives | 405 to 643 | 247.8 | 1.53 | 11.2 (3) | 7.3 (4) | 161.7 | 14.1 | 14 to 21 | yes |
| sf_cold_low | sf, 1.14 V, -40 C, typical passives | 503 to 719 | 235.6 | 1.45 | 9.2 (3) | 6.1 (4) | 162.7 | 10.3 | 16 to 22 | yes |
| sf_cold_high | sf, 1.26 V, -40 C, bcs passives | 549 to 807 | 223.5 | 1.36 | 9.8 (3) | 6.4 (4) | 164.3 | 10.9 | 16 to 24 | yes |
| sf_hot_low | sf, 1.14 V, 125 C, wcs passives | 459 to 695 | 276.7 | 1.63 | 12.6 (3) | 8.0 (4) | 169.3 | 14.6 | 14 to 20 | yes |
| sf_hot_high | sf, 1.26 V, 125 C, typical passives | 485 to 763 | 258.7 | 1.64 | 12.0 (3) | 7.6 (30) | 157.4 | 16.1 | 13 to 20 | yes |
| fs_cold_low | fs, 1.14 V, -40 C, typical passives | 487 to 672 | 264.4 | 1.70 | 11.1 (2) | 7.7 (4) | 155.6 | 12.8 | 13 to 19 | yes |
| fs_cold_high | fs, 1.26 V, -40 C, bcs passives | 516 to 746 | 245.9 | 1.58 | 10.8 (2) | 7.3 (4) | 155.4 | 15.3 | 14 to 21 | yes |
| fs_hot_low | fs, 1.14 V, 125 C, wcs passives | 403 to 601 | 287.3 | 1.73 | 12.4 (3) | 8.4 (4) | 165.8 | 14.8 | 13 to 19 | yes |
| fs_hot_high | fs, 1.26 V, 125 C, typical passives | 425 to 664 | 271.1 | 1.77 | 11.9 (3) | 8.1 (4) | 153.3 | 15.2 | 12 to 18 | yes |

Every corner meets every figure. The fine range runs from 223.5 ps
(sf_cold_high) to 287.3 ps (fs_hot_low), and the largest step is 12.6 ps. The
largest steps sit at codes 2 and 3, where the four graded codes carry half a
unit more current, and the smallest at code 4, just past them. From code 4
up the steps of a corner lie within 0.4 to 2.4 ps of each other (2.4 ps at
ss_cold), so calibration finds ratios within 6 to 8 of each other and the
worst swap jump is 19.0 ps (ff). VFINE at code 0 follows the switch's threshold, from 403 mV at
fs_hot_low to 549 mV at sf_cold_high. The delay at code 31 is at most 705 ps
(ss), within T/2 at 600 MHz (833 ps), at every corner.

Commit fa462c8 then added a 2 pF capacitor on the cells' bias line (Design
failures, Slow bias line in the current-steering DAC). The same script at tt,
ss and ff on commit 12d9851 (`-j 3 --corner tt --corner ss --corner ff`,
8.4 minutes) read fine ranges of 278.6, 253.1 and 250.2 ps, largest steps of
12.35, 10.62 and 11.62 ps and swap jumps of 12.1, 11.5 and 19.1 ps, within
1 ps of the table above, and met at all three. The other ten corners were not
run again.

The previous DAC (an NMOS follower on a string from VDD, commit 89f7cbd, same
command) missed at nine of the thirteen corners. Its range fell to 79.8 ps at
ss_cold, and its swap jumps reached 97.2 ps at fs_hot_low, because VFINE's
ends did not follow the switch's threshold (Design failures, VFINE's ends
stand still while the switch's threshold rises in the cold).

Steps in ps, by code:

| Code | tt | ss | ss_cold | ff | ff_hot_low | sf_cold_low | sf_cold_high | sf_hot_low | sf_hot_high | fs_cold_low | fs_cold_high | fs_hot_low | fs_hot_high |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 to 1 | 10.8 | 9.4 | 7.1 | 10.2 | 9.7 | 7.3 | 8.0 | 10.3 | 9.9 | 10.2 | 10.0 | 11.4 | 11.0 |
| 1 to 2 | 11.3 | 9.8 | 7.3 | 10.8 | 10.4 | 8.0 | 8.7 | 11.5 | 11.0 | 10.2 | 10.1 | 11.7 | 11.3 |
| 2 to 3 | 11.8 | 10.1 | 8.0 | 11.0 | 10.4 | 8.2 | 8.8 | 11.2 | 10.7 | 11.1 | 10.8 | 12.2 | 11.7 |
| 3 to 4 | 12.3 | 10.6 | 8.2 | 11.6 | 11.2 | 9.2 | 9.8 | 12.6 | 12.0 | 11.0 | 10.8 | 12.4 | 11.9 |
| 4 to 5 | 8.2 | 7.1 | 5.7 | 7.6 | 7.3 | 6.1 | 6.4 | 8.0 | 7.7 | 7.7 | 7.3 | 8.4 | 8.1 |
| 5 to 6 | 8.4 | 7.3 | 6.0 | 7.8 | 7.5 | 6.6 | 6.8 | 8.4 | 8.0 | 7.8 | 7.6 | 8.6 | 8.2 |
| 6 to 7 | 8.5 | 7.3 | 6.1 | 7.6 | 7.5 | 6.4 | 6.5 | 8.2 | 7.7 | 7.9 | 7.5 | 8.6 | 8.2 |
| 7 to 8 | 8.7 | 7.5 | 6.3 | 8.0 | 7.8 | 6.9 | 7.0 | 8.7 | 8.1 | 8.1 | 7.6 | 8.7 | 8.3 |
| 8 to 9 | 8.6 | 7.6 | 6.5 | 7.7 | 7.6 | 6.9 | 6.8 | 8.5 | 8.0 | 8.2 | 7.5 | 8.8 | 8.3 |
| 9 to 10 | 8.7 | 7.7 | 6.6 | 7.9 | 7.7 | 7.3 | 7.1 | 8.8 | 8.2 | 8.2 | 7.8 | 8.9 | 8.5 |
| 10 to 11 | 8.6 | 7.8 | 6.7 | 7.5 | 7.6 | 7.1 | 6.9 | 8.5 | 8.0 | 8.2 | 7.7 | 8.9 | 8.4 |
| 11 to 12 | 8.7 | 8.0 | 7.0 | 8.0 | 7.9 | 7.6 | 7.3 | 8.8 | 8.2 | 8.2 | 7.7 | 9.0 | 8.5 |
| 12 to 13 | 8.6 | 7.8 | 7.0 | 7.7 | 7.7 | 7.4 | 6.9 | 8.6 | 7.9 | 8.3 | 7.5 | 8.9 | 8.4 |
| 13 to 14 | 8.8 | 8.0 | 7.2 | 7.9 | 7.8 | 7.7 | 7.1 | 8.8 | 8.3 | 8.4 | 7.8 | 9.0 | 8.4 |
| 14 to 15 | 8.7 | 7.9 | 7.4 | 7.5 | 7.6 | 7.5 | 7.1 | 8.6 | 8.0 | 8.4 | 7.7 | 8.9 | 8.3 |
| 15 to 16 | 8.8 | 8.1 | 7.5 | 7.8 | 7.9 | 8.0 | 7.3 | 8.9 | 8.2 | 8.4 | 7.7 | 9.0 | 8.5 |
| 16 to 17 | 8.6 | 7.9 | 7.5 | 7.7 | 7.7 | 7.7 | 6.9 | 8.6 | 7.9 | 8.3 | 7.5 | 8.9 | 8.4 |
| 17 to 18 | 8.7 | 8.1 | 7.6 | 7.8 | 7.8 | 8.0 | 7.2 | 8.8 | 8.1 | 8.3 | 7.7 | 9.0 | 8.5 |
| 18 to 19 | 8.5 | 8.0 | 7.7 | 7.5 | 7.6 | 7.7 | 7.0 | 8.6 | 8.0 | 8.3 | 7.6 | 9.0 | 8.3 |
| 19 to 20 | 8.7 | 8.2 | 7.8 | 7.6 | 7.8 | 8.0 | 7.2 | 8.8 | 8.2 | 8.4 | 7.6 | 9.0 | 8.4 |
| 20 to 21 | 8.5 | 8.0 | 7.7 | 7.6 | 7.7 | 7.8 | 6.8 | 8.5 | 7.9 | 8.3 | 7.4 | 8.9 | 8.3 |
| 21 to 22 | 8.7 | 8.1 | 7.8 | 7.8 | 7.8 | 8.0 | 7.3 | 8.7 | 8.1 | 8.3 | 7.6 | 9.1 | 8.5 |
| 22 to 23 | 8.5 | 8.0 | 7.9 | 7.4 | 7.6 | 7.7 | 6.9 | 8.5 | 7.8 | 8.2 | 7.6 | 8.9 | 8.3 |
| 23 to 24 | 8.7 | 8.2 | 8.1 | 7.5 | 7.6 | 7.9 | 7.1 | 8.7 | 8.1 | 8.3 | 7.6 | 9.0 | 8.4 |
| 24 to 25 | 8.4 | 8.0 | 7.9 | 7.5 | 7.6 | 7.7 | 6.9 | 8.5 | 7.9 | 8.2 | 7.4 | 8.8 | 8.3 |
| 25 to 26 | 8.6 | 8.1 | 8.0 | 7.6 | 7.7 | 8.0 | 7.2 | 8.5 | 8.0 | 8.3 | 7.6 | 8.9 | 8.4 |
| 26 to 27 | 8.3 | 7.9 | 7.8 | 7.3 | 7.5 | 7.7 | 6.8 | 8.5 | 7.7 | 8.2 | 7.5 | 8.8 | 8.2 |
| 27 to 28 | 8.6 | 8.2 | 7.9 | 7.4 | 7.5 | 7.9 | 7.1 | 8.6 | 7.8 | 8.2 | 7.6 | 8.9 | 8.4 |
| 28 to 29 | 8.4 | 7.9 | 7.8 | 7.4 | 7.5 | 7.6 | 6.9 | 8.3 | 7.8 | 8.3 | 7.3 | 8.8 | 8.3 |
| 29 to 30 | 8.5 | 8.1 | 8.0 | 7.4 | 7.6 | 7.9 | 7.0 | 8.4 | 7.9 | 8.3 | 7.5 | 9.0 | 8.4 |
| 30 to 31 | 8.3 | 8.0 | 7.8 | 7.1 | 7.4 | 7.6 | 6.7 | 8.3 | 7.6 | 8.1 | 7.5 | 8.7 | 8.2 |

## DAC settling across the mid-scale carry

`build/venv/bin/python -m burtap.blocks dac_settle`, at tt and ss with `-j 2`
and at ff alone, on 2026-12-23 at commit fa462c8 (the current-steering DAC
with its 2 pF on PB), schematic of every block. The deck changes all five
code bits 380 ps ahead of a tap edge and reads the first CLK360 edge after
the change against the settled delay, in ps. The plan asks 2 ps.

| Change | tt | ss | ff |
| --- | --- | --- | --- |
| 0 to 31 | 0.25 | 0.05 | 0.44 |
| 31 to 0 | 0.16 | 0.02 | 0.32 |
| 15 to 16 | 0.01 | 0.00 | 0.02 |
| 16 to 15 | 0.02 | 0.04 | 0.01 |
| DAC power (mW) | 0.286 | 0.162 | 0.440 |

Every change settles within the plan's 2 ps at all three corners. The bits
reach the cells through alike buffers and every cell moves at once, so the
carry no longer passes a far code. The previous DAC (commit 0bf4200) missed
the carry up by 9.37, 15.56 and 4.63 ps, since its bit buffers switched at
different times and its tree passed a far tap on the way.
