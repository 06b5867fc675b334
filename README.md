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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the kit under
`PDK_ROOT` (default `/opt/pdk`):

| Command | What it does |
| --- | --- |
| `make loop` | Closes the loop on transistors at the typical corner with the logic in ngspice's d_cosim, prints the lock figures and writes the lock transient to `doc/plots/lock_transient_tt.png`. `make loop CORNER=ss` runs another corner. |
| `make test` | Runs the pytest suite (measurement code, logic benches, synthesis check) and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. |

`.ci/run` installs what the project uses and calls `make test`. Other targets
are `make cells` (the gm/ID and delay tables the sizes come from), `make line`,
`make swap` and `make rtl`.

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
| `rtl/` | Loop logic: decision filter, code controller with the edge swap, apply handshake, lock detector |
| `benches/` | Sign-off benches (`line`, `bandchk`, `loop`, `swap`), the d_cosim wrapper, and a behavioural debugging deck |
| `burtap/` | Kit corners and ngspice runs, measurement code, device tables |
| `tests/` | pytest cases and Icarus benches |
| `signoff/` | Sign-off configuration, the specification's locked limits, the pending list |
| `doc/` | Design review table, design failures, plots |
