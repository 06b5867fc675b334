# Sweeps beyond CI

CI judges every row at tt, ss and ff, and a few rows at the slow and cold
crossing. The runs below go further and are made by hand or by `make sweep`.
Each section gives the command, the date and the commit it ran on.

## Blocks at the crossings

The block decks in `benches/blocks/` run on the schematics of every cell,
so the drawn mux16 and fine cell are simulated here without their wires.
Besides tt, ss and ff, `burtap.blocks` knows eight crossings of the
specification's ranges:

| Corner | Process | Supply (V) | Temperature (°C) | Passives |
| --- | --- | --- | --- | --- |
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs |
| ss_fast_passives | ss | 1.14 | 125 | bcs |
| ff_slow_passives | ff | 1.26 | -40 | wcs |
| sf | sf | 1.2 | 27 | typ |
| fs | fs | 1.2 | 27 | typ |
| sf_hot_low | sf | 1.14 | 125 | wcs |
| fs_cold_high | fs | 1.26 | -40 | bcs |

Each block was run once on its shortest deck. Blocks without a deck of their
own are exercised by the decks that include them:

| Block | Deck |
| --- | --- |
| rx | `rx` |
| dstage, dline | `rx` (the whole line on RX_CLK) and `mux16` (a stage behind each tap) |
| div4 | `div4`, and `rx` as a load on RX_CLK |
| bbpd, mon_xor | `rx` as loads on RX_CLK, and the retime decks inside burtap_core |
| tapbuf | `fine_drive` and the retime decks |
| mux16 | `mux16` at six corners, and `fine_drive` at all |
| fine, dac | `fine_drive` |
| retime, bandchk | `retime_up_600` and `retime_down_600` (the whole core) |
| mon_avg, mon_ladder, mon_cmp | no deck includes them, so they were not run |

The runs were made on 2026-12-22 with `build/venv/bin/python -m
burtap.blocks`, on the commits named below, with the crossings added by
`--crossings` or named with `--corner`. Every figure is from the schematic
of each block, mux16 included.

### Receiver (`rx`)

Commit 53a71c9, `--crossings -j 1 rx div4 mux16 fine_drive`, a run that was
stopped during mux16 to free its core. Delays run from EXT_CLK at 0.6 V to
RX_CLK at VDD/2 with 0.4 V pp at 533 MHz.

| Corner | Rising delay (ps) | Falling delay (ps) | Duty cycle (%) |
| --- | --- | --- | --- |
| tt | 145.6 | 145.4 | 50.0 |
| ss | 214.5 | 217.7 | 50.2 |
| ff | 90.5 | 88.6 | 49.9 |
| ss_cold | 227.6 | 231.8 | 50.2 |
| ff_hot_low | 118.8 | 118.1 | 50.0 |
| ss_fast_passives | 198.8 | 202.4 | 50.2 |
| ff_slow_passives | 107.6 | 104.9 | 49.9 |
| sf | 146.6 | 140.3 | 49.7 |
| fs | 144.7 | 151.6 | 50.4 |
| sf_hot_low | 169.3 | 163.6 | 49.7 |
| fs_cold_high | no operating point | | |

The miss at fs_cold_high is the detector's, not the receiver's. The deck
holds the detector's D input low, and with RX_CLK high the sense amplifier's
inner node SD is held by leakage alone. The deck converges without the
detector (Design failures, Detector's inner nodes with D held).

### Divider (`div4`)

Commit 53a71c9, the same run. The divider divides by four at 480,
600 and 900 MHz at every corner, starting from an operating point with
RX_CLK high. The delays run from the RX_CLK rise to the CLK_LOGIC edge it
causes, at 600 MHz.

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
| sf_hot_low | yes | 284.9 | 334.6 |
| fs_cold_high | yes | 207.4 | 255.8 |

### Fine cell and DAC (`fine_drive`)

Commit a69fb76, `--crossings -j 1 fine_drive`. VFINE at the two end codes,
the DAC's output resistance there with 10 uA drawn, and MUXOUT's rise from
20 to 80%.

| Corner | VFINE at code 0 (V) | VFINE at code 31 (V) | Output resistance, code 0 (ohm) | Code 31 (ohm) | MUXOUT rise (ps) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.380 | 0.669 | 688 | 545 | 60.1 |
| ss | 0.385 | 0.632 | 733 | 693 | 84.7 |
| ff | 0.388 | 0.724 | 545 | 444 | 44.9 |
| ss_cold | 0.307 | 0.548 | 793 | 622 | 70.9 |
| ff_hot_low | 0.430 | 0.709 | 648 | 554 | 62.2 |
| ss_fast_passives | 0.390 | 0.625 | 718 | 642 | 82.8 |
| ff_slow_passives | 0.386 | 0.731 | 594 | 485 | 46.0 |
| sf | 0.370 | 0.648 | 695 | 561 | 57.9 |
| fs | 0.389 | 0.690 | 674 | 524 | 63.4 |
| sf_hot_low | 0.396 | 0.654 | 810 | 670 | 71.4 |
| fs_cold_high | 0.380 | 0.703 | 599 | 462 | 53.3 |

At ss_cold VFINE sits about 80 mV lower than at ss over the whole range,
which is where the fine range collapses (Design failures, Fine range at ss
and -40 °C). The deck has no row of its own, so it shows the cause rather
than a miss.

### Multiplexer (`mux16`)

Commit 53a71c9, the same run, and then `--corner` for
ss_fast_passives on commit 247def8. The deck is the longest of these, so the other five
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

### Select timing (`retime_up_600`, `retime_down_600`)

Commit 247def8, `-j 1` with the eight crossings named by `--corner`, one
command a deck. These decks run the whole core (receiver, line, tap buffers,
multiplexer, fine cell, DAC, retime, band check, detector, divider and the
monitor's XOR) through a swap up and a swap down at 600 MHz. They no longer
carry a corners line. At tt they take the bands of the typical tables, and a
crossing takes the band of its supply (band 0 at 1.14 V, 3 at 1.2 V and 6 at
1.26 V). The window is tau + 50 ps to T/2 - tau - 50 ps, the t_s margin is
t_s's distance to its nearer end, and the enable margin is the same for the
first and the last enable that moves. The 480 MHz decks, whose windows are
wider, were not run at the crossings. At tt, ss and ff all four decks run in
the retime bench on the extracted mux16 (row `retime_window_margin`, Design
failures, Select window with the drawn multiplexer).

| Corner | Swap | t_s (ps) | Window (ps) | t_s margin (ps) | Enable margin (ps) |
| --- | --- | --- | --- | --- | --- |
| ss_cold | up | 554.8 | 136.9 to 696.4 | 141.6 | 139.6 |
| ss_cold | down | 554.4 | 182.3 to 651.1 | 96.7 | 94.7 |
| ff_hot_low | up | 357.9 | 105.7 to 727.6 | 252.2 | 216.3 |
| ff_hot_low | down | 357.6 | 138.7 to 694.6 | 218.9 | 183.0 |
| ss_fast_passives | up | 551.8 | 135.9 to 697.4 | 145.6 | 143.2 |
| ss_fast_passives | down | 551.3 | 186.9 to 646.4 | 95.1 | 92.7 |
| ff_slow_passives | up | 290.1 | 177.0 to 656.3 | 113.1 | 86.1 |
| ff_slow_passives | down | 289.8 | 204.6 to 628.7 | 85.2 | 58.4 |
| sf | up | 390.4 | 151.0 to 682.3 | 239.4 | 206.6 |
| sf | down | 390.2 | 182.5 to 650.8 | 207.7 | 174.9 |
| fs | up | 401.0 | 152.4 to 680.9 | 248.6 | 206.9 |
| fs | down | 401.0 | 198.2 to 635.1 | 202.8 | 161.0 |
| sf_hot_low | up | 443.2 | 123.4 to 709.9 | 266.8 | 265.1 |
| sf_hot_low | down | 442.9 | 158.3 to 675.1 | 232.1 | 230.5 |
| fs_cold_high | up | 351.8 | 198.0 to 635.3 | 153.8 | 118.5 |
| fs_cold_high | down | 351.8 | 236.1 to 597.2 | 115.6 | 80.4 |

Every crossing keeps more than 58 ps, the least at ff_slow_passives on the
swap down. The schematic's mux16 has no wires, so its t_s comes earlier than
the extracted block's (554 ps at ss_cold here, against 611 ps at ss and
125 °C in the retime bench). The detector that stops the `rx` deck at
fs_cold_high finds its operating point in these decks, with D on CLK360.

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
