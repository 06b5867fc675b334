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
synthesisable SystemVerilog.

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
clean clone on 2026-12-20, at 533 MHz. The columns give each corner: tt is
1.2 V and 27 °C, ss 1.14 V and 125 °C, ff 1.26 V and -40 °C. That run took 53
minutes on eight cores.

| Figure | Limit | tt | ss | ff | Met |
| --- | --- | --- | --- | --- | --- |
| Band cover margin (% of T) | ≥ 0 | 3.65 | 2.83 | 4.03 | yes |
| Band overlap (%) | ≥ 0 | 6.20 | 3.36 | 7.16 | yes |
| Fine range over largest coarse step | ≥ 1.1 | 1.58 | 2.07 | 1.45 | yes |
| Fine range (ps) | ≥ 186 | 262 | 336 | 215 | yes |
| Largest fine step (ps) | ≤ 20 | 9.3 | 12.3 | 7.5 | yes |
| Lock on transistors, logic in d_cosim | 1 | 1 | 1 | 1 | yes |
| Static phase error (ps) | ≤ 20 | 2.0 | 3.2 | 3.5 | yes |
| Dither, peak to peak (ps) | | 10.8 | 16.3 | 8.8 | |
| Recovery from an eight-step phase step (reference cycles) | | 167 | 159 | 167 | |
| Re-selection, CLK360 peak to peak (ps) | ≤ 80 | 13.0 | 82.4 | 10.2 | no, ss |
| Re-selection runts | 0 | 0 | 0 | 0 | yes |
| Re-selection missing edges | 0 | 0 | 0 | 0 | yes |
| Swap jump with any calibrated ratio (ps, own row) | ≤ 25 | 11.3 | 12.3 | 4.2 | yes |
| Rise less fall path delay (ps, own row) | ≤ 10 | 244 | 353 | 214 | no |
| Band check threshold (T, own row) | 1.057 to 1.077 | 1.068 | 1.068 | 1.063 | yes |
| Band check alias (own row) | 0 | 0 | 0 | 0 | yes |
| Loop deck run time (minutes, one thread) | 15 planned | 49 | 45 | 53 | no |

The rows for supply ripple, edge spacing under mismatch, power, lock time,
the model, the monitor, the logic's own bench and the flow have no bench yet.
They and every unmet row stand in `signoff/pending` with their reasons. The
lock transient at tt (`doc/plots/lock_transient_tt.png`) is written by
`make loop` from the same schematic deck, and the tuning curves at ff
(`doc/plots/tuning_ff.png`) by `python -m benches.line ff --plot FILE`, both on
2026-12-20.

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
| `make line`, `make swap`, `make step`, `make model` | One bench at `CORNER` (default tt) |
| `make logic` | The reset test in Icarus and the cocotb cases of the logic around the model |
| `make tables` | The model's typical tables that the logic bench reads, `tests/cases/model_tables_tt.json` |
| `make rtl` | The d_cosim image of the logic and a Yosys gate netlist of `burtap_logic` |
| `make sweep` | Runs longer than CI makes: the block decks at the crossings, and the loop and a swap at ss and 600 MHz |

The project needs these tools on the machine: ngspice 45 with d_cosim and
Icarus support, Icarus Verilog 13, Yosys with read_slang, Python 3.11, the
IHP SG13G2 kit, and `signoff`, the sign-off command. `signoff run` judges every
row of the specification held in `signoff/burtap.limits.toml`; its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failing item is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | One leaf block a file, plus the parent levels `dline`, `path` (line to CLK360 with its wires), `burtap_core` and `monitor` |
| `rtl/` | Loop logic under `burtap_logic`: start-up sequencer, decision filter, code controller with the edge swap, apply handshake, lock and loss-of-lock detectors, monitor sweep and BIST, register block |
| `model/` | The sampled loop model in numpy, its plant, its copy of the logic and the block runs that measure its tables |
| `benches/` | Sign-off benches (`line`, `loop`, `step`, `swap`, `model`, `logic`), the block testbenches in `blocks/`, the d_cosim wrapper, and a behavioural debugging deck |
| `burtap/` | Kit corners and ngspice runs, measurement code, device tables, the block deck runner |
| `tests/` | pytest cases, Icarus benches, planted faults and the project's test inputs |
| `signoff/` | Sign-off configuration, the specification's locked limits, the pending list |
| `doc/` | Start-up sequence, logic, model, design review table, design failures, plots |
