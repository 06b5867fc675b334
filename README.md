# burtap

burtap is a digital delay-locked loop for clock and strobe timing in the DRAM
interface of an SG13G2 1.2 V controller. It places CLK360 exactly one reference
period after the receiver output, from 480 to 600 MHz, at 1.2 V ±5% and -40 to
125 °C. A 3-bit band sets the delay of a sixteen-stage line, a Gray-coded
multiplexer picks one of its edges, and a fine cell after the multiplexer,
tuned by a resistor-string DAC, covers a little more than one coarse step.
When the fine code pins at either end, the loop swaps to the neighbouring edge
and re-seeds the fine code from the measured ratio of coarse step to fine
step, so that CLK360 does not move (closest-edge selection). The circuits are
hand-written SPICE on the kit's sg13_lv devices, and the loop logic is
synthesisable SystemVerilog. The multiplexer and the fine cell are drawn by
short gdstk scripts in `layout/`, and every bench simulates their extracted
netlists.

```
EXT_CLK -> rx -> RX_CLK -+-> dline (16 dstage, band) -> tapbuf x16 -> mux16 (S) -> MUXOUT -> fine (VFINE) -> CLK360
                         |        TAP1, TAP10, TAP16 -> bandchk -> LINE_LONG                                 |
                         +-> bbpd (CLK) <---------------------------------------------------- (D) -----------+
                         +-> div4 -> CLK_LOGIC -> logic -> band, FN, SN, APPLY_REQ -> retime -> S, F -> dac -> VFINE
                         +-> mon_xor <- CLK360 -> mon_avg -> mon_cmp <- mon_ladder
```

## Results

Every figure below comes from one run of `.ci/run` (that is, `signoff run`
on each configuration in `signoff/`) on a clean clone of commit 91d07f3 on
2026-12-22, at 533 MHz unless a row says otherwise. The multiplexer and the
fine cell are simulated from their extracted layouts and every other block
from its schematic, which the sign-off command labels "schematic" as long as
any block is. The columns give each corner: tt is 1.2 V and 27 °C, ss 1.14 V
and 125 °C, ff 1.26 V and -40 °C. Rows marked own are the project's rows from
the design review.

| Figure | Bench | Limit | tt | ss | ff | Met |
| --- | --- | --- | --- | --- | --- | --- |
| Band cover margin (% of T) | line | ≥ 0 | 3.63 | 2.83 | 4.02 | yes |
| Band overlap (%) | line | ≥ 0 | 6.17 | 4.85 | 7.15 | yes |
| Fine range over largest coarse step | line | ≥ 1.1 | 1.50 | 1.98 | 1.38 | yes |
| Fine range over largest coarse step (own) | line | ≥ 2.1 | 1.50 | 1.98 | 1.38 | no |
| Fine range (ps) | line | ≥ 186 | 249 | 321 | 205 | yes |
| Largest fine step (ps) | line | ≤ 20 | 9.0 | 11.4 | 7.2 | yes |
| Rise less fall path delay (ps, own) | line | ≤ 10 | 274 | 402 | 233 | no |
| Swap jump with any calibrated ratio (ps, own) | line | ≤ 25 | 12.2 | 5.2 | 8.4 | yes |
| Band check threshold (T, own) | line | 1.057 to 1.077 | 1.068 | 1.068 | 1.063 | yes |
| Band check alias (own) | line | 0 | 0 | 0 | 0 | yes |
| CLK360 movement under 12 mV pp, 50 MHz supply ripple (ps) | ripple | ≤ 45 | 30.0 | 27.5 | 27.7 | yes |
| The same with the DAC on a clean supply (ps) | ripple | | 38.5 | 40.8 | 34.1 | |
| Edge spacing deviation, mean + 3σ of 20 mismatch samples (ps) | spacing | ≤ 15 | | 42.8 | | no |
| Lock on transistors, logic in d_cosim | loop | 1 | 1 | 1 | 1 | yes |
| Static phase error (ps) | loop | ≤ 20 | 3.38 | 9.16 | 1.68 | yes |
| Dither, peak to peak (ps) | loop | | 9.9 | 14.4 | 8.1 | |
| Re-selection, CLK360 peak to peak (ps) | swap | ≤ 80 | 20.1 | 18.1 | 8.1 | yes |
| Re-selection runts and missing edges | swap | 0 | 0 | 0 | 0 | yes |
| Recovery from an eight-step phase step (reference cycles) | step | | 155 (model 159) | 155 (model 164) | 155 (model 151) | |
| Model against transistors on that recovery (%) | step | ≤ 20 | 2.6 | 5.8 | 2.6 | yes |
| Lock time from reset (reference cycles) | model | ≤ 1024 | 548 | 516 | 588 | yes |
| Static phase error in the model, worst place (ps) | model | | -10.31 | -12.59 | -6.98 | |
| Calibrations that pin, of 121 frequencies from 480 to 600 MHz | model | | 19 | 0 | 61 | |
| Coarse search window margin (% of T, own) | model | ≥ 0 | 16.50 | 8.46 | 9.53 | yes |
| Static phase error, 20 mismatch samples at tt (ps) | model | mean ± 3σ within ±20 | -9.92 ± 4.09 | | | yes |
| Logic bench failures, of 16 cases | logic | 0 | 0 | | | yes |
| Unknown output bits after reset | logic | 0 | 0 | | | yes |
| mux16: spread of the sixteen tap-to-OUT rising delays (ps, own) | mux16 spread | ≤ 3 | 0.27 | 0.40 | 0.19 | yes |
| fine: range of the cell alone (ps) | fine | ≥ 186 | 246.9 | 319.7 | 203.6 | yes |
| mux16 and fine: DRC errors and LVS (not by corner) | mux16, fine | 0 errors, match | 0 errors, match | | | yes |

The drawn blocks move the path against the last run on the schematic alone
(commit da956b7). The path from a tap to CLK360 at fine code 0 grew by 37, 58
and 23 ps at tt, ss and ff (line bench `path_code0_ps` 481, 709 and 341 ps),
and the fine range fell by about 5%, to 1.50, 1.98 and 1.38 coarse steps. The
coarse search window therefore moved from 6 to 12 to 6 to 11 (Start-up and
tracking sequence, Steps), and the step deck runs 64 logic cycles at tt and ff,
since the loop's first move after the step now waits ten cycles there too.
At ss and ff the lock on the band the search picks lies where no up swap
reaches, so the swap bench runs its re-selections on the next longer band
(band 2 at ss and band 7 at ff) and says so in its log. The calibrations that
pin at tt and ff come from the fine range of 1.38 to 1.98 coarse steps, which
the 2.1 row is there to remove. Such a start-up still locks with `cal_fail`
set, and its lock time is counted in the lock time row. Three redesigns of
the fine cell are recorded in Design failures, under Multiplexer, fine cell
and DAC, and none met both rows.

The ripple bench holds the codes at the lock the search would find and puts
the line, tap buffers, multiplexer, fine cell and DAC on a supply with 6 mV of
50 MHz sine for 200 ns. With the DAC on that supply too, VFINE follows the
rail and cancels 8.5, 13.3 and 6.4 ps of the path's movement. The edge
spacing under mismatch is not met. Its 20 samples at ss read 12.2 to 37.6 ps
(mean 22.6, σ 6.7), and the nominal run reads 5.99 ps against 3.44 ps with
the multiplexer's schematic. The tap buffers' mismatch dominates, and three
sizings that did not reach 15 ps are recorded in Design failures, under Edge
spacing. The 20 mismatch samples of the model range from -12.61 to -6.88 ps
(σ 1.36 ps).

Run time of that CI run, on eight cores shared by the benches (minutes a run,
wall clock, each run on one thread). Two by-hand step runs shared the machine
during its first twenty minutes.

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| line | 21.2 | 20.7 | 21.6 |
| ripple | 16.8 | 17.0 | 17.5 |
| loop | 19.0 | 16.7 | 19.8 |
| step | 32.0 | 24.4 | 34.0 |
| swap | 16.4 | 14.7 | 16.1 |
| model | 6.1 | 6.9 | 5.9 |
| model, each mismatch sample | 1.8 to 3.7 | | |
| spacing, each mismatch sample | | 1.3 to 2.3 | |
| logic | 0.1 | | |

The line bench prints no time of its own, so its minutes are read from the
times of the files in its run folder, as are the samples'. The step bench
spends 6 to 7 minutes on its model tables and 19 to 27 on its transistor
deck. The whole CI run took 91.1 minutes and 447 CPU-minutes (`times`
in `.ci/run`), of which the spec rows of `signoff/burtap.toml` took 73.5
minutes and its planted faults 16.3 minutes at the end. The drawn blocks'
configurations ran beside it and took about 2.5 minutes each. The 45 minutes
asked of CI and the 20 minutes asked of a deck are not met, and stand in
`signoff/pending` with the model's sample time.

That run ended in SIGNOFF OPEN for `signoff/burtap.toml` and SIGNOFF PASS for `signoff/mux16.toml` and `signoff/fine.toml`. Every failing row of the spec check is in
`signoff/pending`, and the three planted faults (two in circuits, one in the
fine cell's layout) were caught.

Runs outside CI on 2026-12-21 (`make sweep` and `make cells`), on the
schematic before the layout:

| Run | Result |
| --- | --- |
| `python -m benches.loop ss --frequency 600` | locked 1, static phase error -4.11 ps over two codes, dither 13.8 ps peak to peak, 16.3 minutes |
| `python -m benches.swap ss --frequency 600` | 13.0 ps peak to peak, no runts, missing or extra edges, 14.1 minutes |
| `retime_*` block decks, 480 and 600 MHz | t_s 577 ps at ss and 295 ps at ff, with at least 58 ps to either end of its window for a swap up and a swap down |

The rows for power, the monitor and the flow have no bench yet. They and
every unmet row stand in `signoff/pending` with their reasons. The lock
transient at tt (`doc/plots/lock_transient_tt.png`) is written by `make loop`
and the tuning curves at ff (`doc/plots/tuning_ff.png`) by `python -m
benches.line ff --plot FILE`, both on 2026-12-20 from the schematic alone,
since a bench run by hand simulates the schematic. The layouts are in
`doc/plots/layout_mux16.png` and `doc/plots/layout_fine.png` and described in
Layout of mux16 and fine.

## Use

Two commands do all the set-up on a fresh machine with the kit under
`PDK_ROOT` (default `/opt/pdk`):

| Command | What it does |
| --- | --- |
| `make loop` | Closes the loop on transistors at the typical corner with the logic in ngspice's d_cosim, prints the lock figures and writes the lock transient to `doc/plots/lock_transient_tt.png`. `make loop CORNER=ss` runs another corner. |
| `make test` | Runs the pytest suite (measurement code, logic benches, synthesis check) and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. |

`.ci/run` installs what the project uses and calls `make test`. The other
targets are:

| Target | What it runs |
| --- | --- |
| `make cells` | The gm/ID and delay tables that the sizes come from, and the block testbenches in `benches/blocks/` at tt, ss and ff |
| `make line`, `make swap`, `make step`, `make model`, `make ripple` | One bench at `CORNER` (default tt) |
| `make spacing` | The edge-spacing bench at ss, nominal and four mismatch seeds |
| `make layout` | The GDS of mux16 and fine in `build/gds/`, from `layout/mux16.py` and `layout/fine.py` |
| `make logic` | The reset test in Icarus and the cocotb cases of the logic around the model |
| `make tables` | The model's typical tables that the logic bench reads, `tests/cases/model_tables_tt.json` |
| `make rtl` | The d_cosim image of the logic and a Yosys gate netlist of `burtap_logic` |
| `make sweep` | Runs longer than CI makes: the block decks at the crossings, and the loop and a swap at ss and 600 MHz |

The project needs these tools on the machine: ngspice 45 with d_cosim and
Icarus support, Icarus Verilog 13, Yosys with read_slang, Python 3.11, the
IHP SG13G2 kit, KLayout, Magic and netgen (which the sign-off command runs for
DRC, LVS and extraction), and `signoff`, the sign-off command. gdstk, numpy,
matplotlib, cocotb and pytest come from PyPI (`requirements.txt`). `signoff run` judges every
row of the specification held in `signoff/burtap.limits.toml`; its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | One leaf block a file, plus the parent levels `dline`, `path` (line to CLK360 with its wires), `burtap_core` and `monitor` |
| `rtl/` | Loop logic under `burtap_logic`: start-up sequencer, decision filter, code controller with the edge swap, apply handshake, lock and loss-of-lock detectors, monitor sweep and BIST, register block |
| `model/` | The sampled loop model in numpy, its plant, its copy of the logic and the block runs that measure its tables |
| `benches/` | Sign-off benches (`line`, `loop`, `step`, `swap`, `ripple`, `spacing`, `model`, `logic`), the block testbenches in `blocks/`, the drawn blocks' own decks in `signoff/`, the d_cosim wrapper, and a behavioural debugging deck |
| `layout/` | The gdstk scripts of mux16 and fine, the kit's layers and a MOS device they share, a plot of a GDS, and a report of each net's extracted capacitance |
| `burtap/` | Kit corners and ngspice runs, measurement code, device tables, the block deck runner |
| `tests/` | pytest cases, Icarus benches, planted faults and the project's test inputs |
| `signoff/` | Sign-off configurations (`burtap`, and `mux16` and `fine` for the drawn blocks), the specification's locked limits, the pending list |
| `doc/` | Start-up sequence, logic, model, design review table, design failures, plots |
