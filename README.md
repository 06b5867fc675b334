# burtap

burtap is a digital delay-locked loop for clock and strobe timing in the DRAM
interface of an SG13G2 1.2 V controller. It places CLK360 exactly one reference
period after the receiver output, from 480 to 600 MHz, at 1.2 V ±5% and -40 to
125 °C. A 3-bit band sets the delay of a sixteen-stage line, a Gray-coded
multiplexer picks one of its edges, and a fine cell after the multiplexer,
tuned by a current-steering DAC, covers about one and a half coarse steps.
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
on each configuration in `signoff/`) on a clean clone of commit ab3e2a6 on
2026-12-23, with an empty HOME, at 533 MHz unless a row says otherwise. The
multiplexer and the fine cell are simulated from their extracted layouts and
every other block from its schematic, which the sign-off command labels
"schematic" as long as any block is. The columns give each corner: tt is 1.2 V
and 27 °C, ss 1.14 V and 125 °C, ff 1.26 V and -40 °C. Rows marked own are the
project's rows from the design review.

| Figure | Bench | Limit | tt | ss | ff | Met |
| --- | --- | --- | --- | --- | --- | --- |
| Band cover margin (% of T) | line | ≥ 0 | 3.52 | 2.80 | 3.99 | yes |
| Band overlap (%) | line | ≥ 0 | 6.08 | 4.77 | 7.09 | yes |
| Fine range over largest coarse step | line | ≥ 1.1 | 1.62 | 1.50 | 1.61 | yes |
| Fine range over largest coarse step (own) | line | ≥ 2.1 | 1.62 | 1.50 | 1.61 | no |
| Fine range (ps) | line | ≥ 186 | 268.4 | 243.3 | 239.2 | yes |
| Largest fine step (ps) | line | ≤ 20 | 11.40 | 10.45 | 11.44 | yes |
| Path from a tap to CLK360 at fine code 0 (ps) | line | | 578.8 | 821.0 | 420.4 | |
| Rise less fall path delay (ps, own) | line | ≤ 10 | 396.3 | 441.0 | 346.8 | no |
| Swap jump with any calibrated ratio (ps, own) | line | ≤ 25 | 11.31 | 5.39 | 18.85 | yes |
| Band check threshold (T, own) | line | 1.057 to 1.077 | 1.0670 | 1.0672 | 1.0656 | yes |
| Band check alias (own) | line | 0 | 0 | 0 | 0 | yes |
| CLK360 movement under 12 mV pp, 50 MHz supply ripple, over 64 ns (ps) | ripple | ≤ 45 | 38.21 | 39.22 | 33.43 | yes |
| Edge spacing deviation, mean + 3σ of 20 mismatch samples (ps) | spacing | ≤ 15 | | 51.89 | | no |
| Lock on transistors, logic in d_cosim | loop | 1 | 1 | 1 | 1 | yes |
| Static phase error after the recovery (ps) | loop | ≤ 20 | 7.40 | 12.11 | 3.02 | yes |
| Recovery from an eight-step phase step, transistors (reference cycles) | loop | | 139 | 140 | 139 | |
| The same in the model, on that run's tables (reference cycles) | loop | | 139 | 140 | 155 | |
| Model against transistors on that recovery (%) | loop | ≤ 20 | 0 | 0 | 11.51 | yes |
| Re-selection, CLK360 peak to peak (ps) | swap | ≤ 80 | 14.15 | 18.53 | 11.14 | yes |
| Re-selection runts and missing edges | swap | 0 | 0 | 0 | 0 | yes |
| Select window margin, retime decks at 480 and 600 MHz (ps, own) | retime | ≥ 25 | 184.55 | 26.20 | 73.35 | yes |
| Lock time from reset (reference cycles) | model | ≤ 1024 | 548 | 524 | 596 | yes |
| Lock time at ff, 1.14 V and 125 °C (reference cycles) | model | ≤ 1024 | | | 564 | yes |
| Fine range at ss, 1.14 V and -40 °C (ps) | model | ≥ 186 | | 217.9 | | yes |
| Lock time at ss, 1.14 V and -40 °C (reference cycles) | model | ≤ 1024 | | 524 | | yes |
| Static phase error in the model, worst of 480, 533 and 600 MHz (ps, own) | model | ≤ 20 | 14.22 | 18.36 | 10.93 | yes |
| Coarse search window margin (% of T, own) | model | ≥ 0 | 19.31 | 2.93 | 13.01 | yes |
| Static phase error, 20 mismatch samples at tt (ps), 3σ worst | model | within ±20 | -17.83 | | | yes |
| Logic bench failures, of 16 cases | logic | 0 | 0 | | | yes |
| Unknown output bits after reset | logic | 0 | 0 | | | yes |
| mux16: spread of the sixteen tap-to-OUT rising delays (ps, own) | mux16 spread | ≤ 3 | 0.23 | 0.35 | 0.16 | yes |
| fine: range of the cell alone (ps) | fine | ≥ 186 | 246.9 | 319.7 | 203.6 | yes |
| mux16 and fine: DRC errors and LVS (not by corner) | mux16, fine | 0 errors, match | 0 errors, match | | | yes |

The fine cell's DAC steers binary-weighted current cells into a resistor on a
foot held at the Vgs of a copy of the fine switch, so code 0 sits just above
the switch's threshold at every corner and the fine range holds in the cold
(Design failures, Multiplexer, fine cell and DAC, A current-steering DAC,
kept). The path from a tap to CLK360 at fine code 0 sets the coarse search
window at taps 6 to 11 (Start-up and tracking sequence, Steps). At ss and ff
the lock on the band the search picks lies where no up swap reaches, so the
swap bench runs its re-selections on the next longer band and says so in its
log. The fine range of 1.50 to 1.62 coarse steps lets calibration pin, which
the own 2.1 row is there to remove. Such a start-up still locks with `cal_fail`
set, and its lock time is counted in the lock time row. Three redesigns of the
fine cell are recorded in Design failures, under Multiplexer, fine cell and
DAC, and none met both rows.

The ripple bench holds the codes at the lock the search would find and puts
the line, tap buffers, multiplexer, fine cell and DAC on a supply with 6 mV of
50 MHz sine. With the current-steering DAC it reads 38.2 ps at tt, against
29.97 ps with the string DAC. The edge spacing under mismatch is not met. The
tap buffers' mismatch dominates, and three sizings that did not reach 15 ps
are recorded in Design failures, under Edge spacing.

That run ended in SIGNOFF OPEN for `signoff/burtap.toml` (27 of 38 spec
items passed, both planted faults caught) and SIGNOFF PASS for
`signoff/mux16.toml` and `signoff/fine.toml`. Every failing item is in
`signoff/pending` with its reason. It took 51.9 minutes and 339.3
CPU-minutes on eight cores, over the 40 minutes the run is meant to take.
Earlier on 2026-12-22 the same machine ran the same benches about twice as
fast, and Run time (`doc/runtime.md`) gives each bench's minutes and how we
measured the machine's own speed.

Runs outside CI, with the command that makes each (`make sweep`, `make
cells`), on the schematic alone. All four ran on the string DAC, before the
current-steering DAC, and have not been run again since. The fine step tables
at thirteen corners on the current DAC are in Sweeps beyond CI, Fine steps at
the process skews (`doc/plots/fine_steps.png`).

| Run | Date | Result |
| --- | --- | --- |
| `python -m benches.loop ss --frequency 600` | 2026-12-21 | locked 1, static phase error -4.11 ps over two codes, dither 13.8 ps peak to peak, 16.3 minutes |
| `python -m benches.swap ss --frequency 600` | 2026-12-21 | 13.0 ps peak to peak, no runts, missing or extra edges, 14.1 minutes |
| `python -m benches.ripple tt --clean-vfine` | 2026-12-22 | 38.56 ps with the DAC on a clean supply (the CI figure of that time, 29.97 ps, had the DAC on the rippled supply and the extracted blocks) |
| `retime_*` block decks, 480 and 600 MHz | 2026-12-21 | t_s 577 ps at ss and 295 ps at ff, with at least 58 ps to either end of its window for a swap up and a swap down |

The rows for power, the monitor and the flow have no bench yet. They stand in
`signoff/pending`. The monitor as built fails its row, because its XOR also
reads CLK360's falling edge, which the fine cell does not tune. The lock
transient at tt (`doc/plots/lock_transient_tt.png`) and the tuning curves at ff
(`doc/plots/tuning_ff.png`) were drawn on 2026-12-20 from the schematic alone,
before the loop bench carried the phase step; `make plots` redraws them with
the commit and source in their titles. The layouts are in
`doc/plots/layout_mux16.png` and `doc/plots/layout_fine.png` and described in
Layout of mux16 and fine.

## Use

On a machine with the kit under `PDK_ROOT` (default `/opt/pdk`) and the tools
listed below, set up once and then run the main job:

```
make setup      # Python environment, the logic's d_cosim image and gate netlist, the GDS of mux16 and fine
make loop       # the closed loop on transistors at tt, as CI runs it
```

`make setup` takes about a minute. `make loop` runs the loop bench through
`signoff sim` on the extracted mux16 and fine and the schematic of the other
blocks, exactly as CI does. It measures the model's tables,
runs the model's recovery on them, and then simulates the whole transistor
deck with the logic in ngspice's d_cosim for 70 logic cycles (in the
clean-clone `.ci/run` of commit ab3e2a6 the tables took 5.8 minutes at tt, the
deck 25.3 and the whole bench 31.1, on a loaded machine). It prints the
bench's figures and the rows they meet, and should print `locked = 1`,
`spe_ps` near 7.4, `recovery_cycles = 139`, `model_recovery_cycles = 139` and
`recovery_error_pct = 0`, as in the results table. The plot of
CLK360 against RX_CLK through the recovery and the dither, with the model's
prediction, the lock flag and the ±20 ps limit, goes to
`build/plots/loop_tt.png`. `make loop CORNER=ss` runs another corner.

`make test` is what CI runs (`.ci/run` installs the packages and calls it):
the pytest suite, then `signoff run` on each configuration in `signoff/`,
then the list of open items in `signoff/pending`. The other targets are:

| Target | What it runs |
| --- | --- |
| `make line`, `make swap`, `make model`, `make ripple` | One bench at `CORNER` (default tt) through `signoff sim`, extracted blocks |
| `make spacing` | The edge-spacing bench at ss, four of its mismatch samples |
| `make plots` | The loop at tt and the line at ff, and the layouts, into `doc/plots/`; each title names its commit and source |
| `make cells` | The gm/ID and delay tables that the sizes come from, and the block testbenches in `benches/blocks/` at tt, ss and ff |
| `make layout` | The GDS of mux16 and fine in `build/gds/`, from `layout/mux16.py` and `layout/fine.py` |
| `make logic` | The reset test in Icarus and the cocotb cases of the logic around the model |
| `make tables` | The model's typical tables that the logic bench reads, `tests/cases/model_tables_tt.json` |
| `make rtl` | The d_cosim image of the logic and a Yosys gate netlist of `burtap_logic` |
| `make sweep` | Runs longer than CI makes, on the schematic: the block decks at the crossings, the loop and a swap at ss and 600 MHz, the ripple with the DAC on a clean supply, and the fine step tables at thirteen corners (`benches/blocks/fine_steps.py`); results in `doc/sweep.md` |

A bench also runs by hand, `build/venv/bin/python -m benches.NAME CORNER`, on
the schematic alone, in `build/bench/NAME/CORNER`.

The project needs these tools on the machine: ngspice 45 with d_cosim and
Icarus support, Icarus Verilog 13, Yosys with read_slang, Python 3.11, the
IHP SG13G2 kit, KLayout, Magic and netgen (which the sign-off command runs for
DRC, LVS and extraction), and `signoff`, the sign-off command. gdstk, numpy,
matplotlib, cocotb and pytest come from PyPI (`requirements.txt`). `signoff run`
judges every row of the specification held in `signoff/burtap.limits.toml`;
its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means every failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | One leaf block a file, plus the parent levels `dline`, `path` (line to CLK360 with its wires), `burtap_core` and `monitor` |
| `rtl/` | Loop logic under `burtap_logic`: start-up sequencer, decision filter, code controller with the edge swap, apply handshake, lock and loss-of-lock detectors, monitor sweep and BIST, register block |
| `model/` | The sampled loop model in numpy, its plant, its copy of the logic and the block runs that measure its tables |
| `benches/` | Sign-off benches (`line`, `loop`, `swap`, `ripple`, `spacing`, `model`, `retime`, `logic`), the block testbenches in `blocks/`, the drawn blocks' own decks in `signoff/`, the d_cosim wrapper, and a behavioural debugging deck |
| `layout/` | The gdstk scripts of mux16 and fine, the kit's layers and a MOS device they share, a plot of a GDS, and a report of each net's extracted capacitance |
| `burtap/` | Kit corners and ngspice runs, measurement code, device tables, the block deck runner |
| `tests/` | pytest cases, Icarus benches, planted faults and the project's test inputs |
| `signoff/` | Sign-off configurations (`burtap`, and `mux16` and `fine` for the drawn blocks), the specification's locked limits, the pending list |
| `doc/` | Start-up sequence, logic, model, layout, run time, sweeps beyond CI, design review table, design failures, plots |
