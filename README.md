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

Every figure below comes from the schematic (no layout is extracted yet) and
from one run of `.ci/run` (that is, `signoff run signoff/burtap.toml`) on a
clean clone of commit da956b7 on 2026-12-21, at 533 MHz unless a row says
otherwise. The columns give each corner: tt is 1.2 V and 27 °C, ss 1.14 V and
125 °C, ff 1.26 V and -40 °C. Rows marked own are the project's rows from the
design review.

| Figure | Bench | Limit | tt | ss | ff | Met |
| --- | --- | --- | --- | --- | --- | --- |
| Band cover margin (% of T) | line | ≥ 0 | 3.64 | 2.83 | 4.03 | yes |
| Band overlap (%) | line | ≥ 0 | 6.19 | 4.88 | 7.15 | yes |
| Fine range over largest coarse step | line | ≥ 1.1 | 1.58 | 2.07 | 1.45 | yes |
| Fine range over largest coarse step (own) | line | ≥ 2.1 | 1.58 | 2.07 | 1.45 | no |
| Fine range (ps) | line | ≥ 186 | 262 | 336 | 215 | yes |
| Largest fine step (ps) | line | ≤ 20 | 9.3 | 12.3 | 7.4 | yes |
| Rise less fall path delay (ps, own) | line | ≤ 10 | 289 | 421 | 245 | no |
| Swap jump with any calibrated ratio (ps, own) | line | ≤ 25 | 11.2 | 12.2 | 4.2 | yes |
| Band check threshold (T, own) | line | 1.057 to 1.077 | 1.068 | 1.068 | 1.063 | yes |
| Band check alias (own) | line | 0 | 0 | 0 | 0 | yes |
| Lock on transistors, logic in d_cosim | loop | 1 | 1 | 1 | 1 | yes |
| Static phase error (ps) | loop | ≤ 20 | 4.95 | 11.9 | 6.92 | yes |
| Dither, peak to peak (ps) | loop | | 10.4 | 13.2 | 8.5 | |
| Re-selection, CLK360 peak to peak (ps) | swap | ≤ 80 | 14.3 | 12.0 | 6.22 | yes |
| Re-selection runts and missing edges | swap | 0 | 0 | 0 | 0 | yes |
| Recovery from an eight-step phase step (reference cycles) | step | | 143 (model 151) | 155 (model 164) | 143 (model 151) | |
| Model against transistors on that recovery (%) | step | ≤ 20 | 5.6 | 5.8 | 5.6 | yes |
| Lock time from reset (reference cycles) | model | ≤ 1024 | 548 | 516 | 588 | yes |
| Static phase error in the model, worst place (ps) | model | | -9.18 | -12.57 | -7.40 | |
| Calibrations that pin, of 121 frequencies from 480 to 600 MHz | model | | 11 | 0 | 51 | |
| Coarse search window margin (% of T, own) | model | ≥ 0 | 14.8 | 3.87 | 8.41 | yes |
| Static phase error, 20 mismatch samples at tt (ps) | model | mean ± 3σ within ±20 | -9.50 ± 4.17 | | | yes |
| Logic bench failures, of 16 cases | logic | 0 | 0 | | | yes |
| Unknown output bits after reset | logic | 0 | 0 | | | yes |

The mismatch samples range from -11.16 to -6.63 ps (σ 1.39 ps). The
calibrations that pin at tt and ff come from the fine range of 1.45 to 2.07
coarse steps, which the 2.1 row is there to remove. Such a start-up still locks
with `cal_fail` set, and its lock time is counted in the lock time row. Three
redesigns of the fine cell, which would tune both edges and widen the range,
are recorded in Design failures, under Multiplexer, fine cell and DAC. None met both rows, so the product keeps
the rising-edge cell and both rows stay open.

Against the previous sign-off run (commit 4f22423), the band overlap at ss
moved from 3.36% to 4.88%, because the line bench had read band 6 at ss while
the next band was already set. The shorter warm-up of the line bench moves the
tt readings by 0.05 ps. Every other figure is unchanged.

Run time of that CI run, on eight cores shared by the benches (minutes a run,
wall clock, each run on one thread):

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| line | 18.1 | 17.4 | 18.4 |
| loop | 19.7 | 18.2 | 21.9 |
| step | 27.9 | 26.4 | 28.6 |
| swap | 16.7 | 15.3 | 19.5 |
| model | 7.3 | 7.8 | 7.4 |
| model, each mismatch sample | 2.7 to 3.5 | | |
| logic | 0.1 | | |

The line bench prints no time of its own, so its minutes are read from the
times of the files in its run folder. The step bench spends 6 to 8 minutes
on its model tables and 20 to 22 on its transistor deck. The whole CI run
took 83.8 minutes and 419 CPU-minutes (`times` in `.ci/run`), of which the
spec rows took 58.9 minutes and the planted faults 23.5 minutes at the end.
The 45 minutes asked of CI and the 20 minutes asked of a deck are not met, and
stand in `signoff/pending` with the model's sample time.

That run ended in SIGNOFF OPEN. Every failing row of the spec check is in
`signoff/pending`, and both planted faults were caught.

Runs outside CI on 2026-12-21 (`make sweep` and `make cells`), on the same schematic:

| Run | Result |
| --- | --- |
| `python -m benches.loop ss --frequency 600` | locked 1, static phase error -4.11 ps over two codes, dither 13.8 ps peak to peak, 16.3 minutes |
| `python -m benches.swap ss --frequency 600` | 13.0 ps peak to peak, no runts, missing or extra edges, 14.1 minutes |
| `retime_*` block decks, 480 and 600 MHz | t_s 577 ps at ss and 295 ps at ff, with at least 58 ps to either end of its window for a swap up and a swap down |

The rows for supply ripple, edge spacing under mismatch, power, the monitor
and the flow have no bench yet. They and every unmet row stand in
`signoff/pending` with their reasons. The lock transient at tt
(`doc/plots/lock_transient_tt.png`) is written by `make loop` from the same
schematic deck, and the tuning curves at ff (`doc/plots/tuning_ff.png`) by
`python -m benches.line ff --plot FILE`, both on 2026-12-20.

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
