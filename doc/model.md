# Loop model

The model is the loop reduced to what the logic sees, one reference cycle at a
time. It lets us run start-up, calibration and long tracking runs in seconds,
which the transistor decks can't afford, and it closes the logic's own bench.
Every number it runs on is measured at the bench's corner, in the same run, by
short block runs.

## The plant

Each RX_CLK rising edge the path from RX_CLK to CLK360 is

    P = t_tap(band, k) + t_fixed + t_fine(f)

and the detector reads the CLK360 edge nearest that RX_CLK edge. Its error
e = P - T, folded into half a period either side, gives EARLY when e lies
below the detector's offset. Inside the metastable window around the offset
the decision is drawn from a seeded generator. EARLY is registered on the
falling edge of RX_CLK, so the logic sees it at its first clock after the next
RX_CLK edge.

A toggle of APPLY_REQ at the logic edge after RX_CLK edge n reaches the CLK360
edge that is sampled at edge n + L, with the fine and select codes together,
where L is the measured latency. The band drives the line directly and acts
from the next edge. The monitor compares the average of |e| over the last 53
edges with the ladder code in steps of T/256.

Note that the plant takes both taps of a swap as perfect. The swap's own error
is what the swap bench measures on transistors.

## The logic

`model/controller.py` follows `rtl/` register for register: the decision
filter, the code controller with the swap and its command priorities, the apply
handshake, the lock detector and the sequencer's start-up, calibration,
tracking and loss of lock, with the counts of "Start-up and tracking sequence", section Steps. The monitor
sweep and BIST are not modelled. A new RTL change must be mirrored here, and
the logic's bench compares the lock cycles of both.

## Tables

| Field | Meaning | Measured by |
| --- | --- | --- |
| `band_taps_ps` | RX_CLK rising to TAP(k+1) rising, per band, fine code 0 | line with tap buffers and band check, bands stepped upward, each read on the wavefront that leaves 1.1T after its code changes |
| `fixed_ps` | TAP(k+1) to CLK360 at fine code 0 | `burtap_core` near lock, less the tap and fine delays, on two edges before the latency step |
| `fine_ps` | delay added by each fine code over code 0 | fine cell and DAC behind two kit inverters, two cycles a code (three at ss where the change flips three bits or more), last edge read |
| `bandchk_threshold_t` | D/T at which LINE_LONG turns true | line with tap buffers and band check, entered from the band below, the period shortened cycle by cycle from D/1.03 to D/1.11 |
| `detector_offset_ps` | CLK360 - RX_CLK - T at which EARLY turns | receiver and fine cell into the detector, with the fine sweep's decisions and then a 0.5 ps ramp across the turn |
| `metastable_ps` | width of mixed decisions at the turn | same ramp |
| `latency_cycles` | APPLY_REQ toggle to the first CLK360 edge with the new codes | `burtap_core` with APPLY_REQ and FN3 from kit flip-flops on CLK_LOGIC, a step of eight fine codes near lock |

Each run is cut to the cycles its figure needs, because the simulator's time
grows with the cycles simulated and the devices in the deck.

The band select wires take about a period to settle, so a band is read on the
wavefront that leaves 1.1T after its code changes. It is held only until that
wavefront reaches TAP16, two to five cycles by band and process, and a band
that arrives later than its hold fails the run. LINE_LONG is not read on this
run, since its samples would still see the band before.

The band check threshold comes from one run. The line runs three cycles at the
band below, then the checked band, and from 1.1T after the change the period
shortens by 0.01 of D every cycle from D/1.03 to D/1.11. Each cycle's D and T
are read from the taps, and LINE_LONG is read on the following cycle, so each
cycle does the work of one bisection step of a run of its own.

VFINE needs more than a period to settle after a code change. Read one cycle
after the change, codes 4, 8, 12 and 16 came out 8 to 12 ps short of their
third edge at ss, and read on the second they were still up to 0.15 ps short,
against 0.06 ps for every change of one or two bits
(`python3 -m model.settling ss --hold 3`).
The sweep therefore holds a code two cycles, and three at ss where the change
flips three bits or more. Codes 2, 8, 16 and 24 get a further cycle, and the
run fails if that edge moves more than 0.1 ps from the one read, so a slower
fine cell or DAC stops the bench instead of being read early.

The detector runs begin two cycles after the operating point. The receiver's
input coupling is still settling then, and RX_CLK comes early in the first
cycles, so each edge of a ramp is aimed with the RX_CLK edges of the
fine sweep, which starts from the same operating point. The skews are measured
on the ramp itself in any case.

A dense ramp that reads the same decision at every skew is moved by its own
width toward the turn, up to four times, and the turn is read from all the
ramps of the run together, because it can fall in the gap between two of them.
This happens with a detector whose decision depends on the cycle before. With
the detector's pull-up drawn at a tenth of its width, the sweep's 8 ps steps
placed the turn near -105 ps at tt, the first ramp read CLK360 late at every
skew from -108 to -103.4 ps, and the slid ramps found the turn at -108.2 ps.

The latency run starts from reset. APPLY_REQ rises at the first CLK_LOGIC edge
after three reference cycles, which loads the first codes, and falls two logic
cycles later with the step, as the logic spaces its toggles. Retime's toggle
synchroniser has no reset, so the first toggle waits until MUXOUT has clocked
it, or the operating point's state can swallow it. FN comes from kit
flip-flops on CLK_LOGIC and takes the second code on the edge of the second
toggle, as the logic presents it. The fixed path is read on the last two
edges launched before the second toggle, since the edges after it drift by
about 2 ps a cycle through retime's inputs. The run fails if those two edges
differ by more than 2 ps, were loaded less than a cycle after the first
codes, or if the step moves the path by less than half or more than one and a
half times the fine table's step over the same codes.

KLU loses the operating point of some mismatch samples (seed 7 at tt), so the
detector decks use the default solver. The line and core decks run at the
corners only, and use KLU.

## Figures of the model bench

`python3 -m benches.model CORNER` (`make model`) prints:

| Figure | Meaning |
| --- | --- |
| `spe_signed_ps` | static phase error, signed, the worst over every place of the lock within a fine step from code 4 to 28 and every latency from 2 to 8 cycles |
| `spe_lock_ps` | static phase error at the lock the start-up finds at 533 MHz |
| `lock_cycles` | reference cycles from the start command to lock, worst of 480, 533 and 600 MHz with a 0.4T error either way |
| `lock_cycles_sweep`, `cal_fail_count` | the same from 480 to 600 MHz in 1 MHz steps, and the frequencies where calibration failed |
| `search_margin_pct` | worst margin of a searched tap's code-0 path inside T/2 + 0.05T to 3T/2 - 0.05T, over 480 to 600 MHz and every band the search can stop at |

The bench also lists, as a comment, every coarse code whose worst margin holds
at its corner. The searched window ("Start-up and tracking sequence", section Steps) must lie inside that
list at every corner, and it does so only for the fine cell's present fixed
path. A longer fixed path moves the list down.

The static phase error of a two-code dither is the middle of the fine step
that holds the detector's offset, whatever the latency (a pytest case shows
this). Where the lock sits within the step depends on the path and the
frequency, so we take the worst place rather than the one place that the
typical path gives at 533 MHz.

A mismatch sample (`--seed N`, or `$SIGNOFF_SEED` under the sign-off command)
measures only the fine delays and the detector, with its own devices, and
prints `spe_signed_ps`. It sweeps code 0, where the plant starts, and codes 3
to 28, which are the codes a lock placed anywhere from code 4 to 28 visits
while the offset stays within a code or so of zero. An offset that moves the
lock onto a code the sample left out makes the sample measure the codes it
left out, so a broken detector gives a large figure instead of stopping the
bench. Each run of missing codes (1 and 2, and 29 to 31) gets a short sweep of
its own that starts at the measured code below it and steps up a code at a
time, held as the full sweep holds them, and the reading at that first code
ties the new codes to the table. With the detector's pull-up drawn at a tenth
of its width, the first two samples at tt measured offsets of -98.6 and
-105.8 ps and gave -102.8 and -109.6 ps, when such a sample still swept all 32
codes a second time (about 6 CPU minutes each). On seed 9 at tt
(`python -m model.fillcheck tt --seed 9`) the filled codes lie within
0.002 ps of a sweep of all 32 codes in one run, and the two short sweeps take
0.88 CPU minutes against 2.41 for the full one. The sample
leaves out the taps, the fixed path, the band check and the latency, which the
placed error does not use because it takes every place and every latency from
2 to 8 cycles, and the settling check, which the tt run makes on the same
cells. `--all-codes` sweeps all 32 codes with the check, as a corner does. On
seed 2 at tt both give -8.65 ps. On seed 1 they gave -6.87 and -7.91 ps, but
every decision of the two runs fits one turn near -3.71 ps, which their ramps
bracketed as -3.48 and -3.96 ps, and the worst place moved from code 22 to
code 5. The difference comes from the ramp's 0.5 ps spacing and not from the
codes left out, and it shows that the figure of one sample can move by about
1 ps within that spacing.

## The loop bench

`signoff sim signoff/burtap.toml loop --corner CORNER` (`make loop`) compares
the model with the transistors on the cycles needed to recover an eight-code
phase step. It measures the tables at the corner as above, less the band check
threshold, because a run started in tracking never reads LINE_LONG. The whole
transistor deck with the logic in d_cosim then starts eight fine codes off the
lock, recovers and holds. The wrapper puts that preset into the register
block, its synchronisers, the code registers and the apply outputs at reset,
so the first reference cycle already runs on it, and the code controller takes
it through its own preset path as the product does after a register write.
The model runs the same preset on the same tables. Both count reference cycles
from the logic edge that takes the preset until CLK360 stays within one mean
fine step of the locked phase, which lies midway between the code nearest the
lock and the neighbour that the detector's decisions at that code point to.

The preset must lie a whole step from one of the two codes the loop dithers
between, or the locked phase is a step or more off and the recovery never
ends. The tables' fixed path holds exactly only on the tap that the latency run
used, because each tap's route through the multiplexer differs. The latency run
therefore goes to the tap whose lock lies nearest the middle of the codes a
step up can start from (1 to 22), and the deck is preset on that tap. Where the
first latency run would move to another tap with the measured fixed path, it
runs once more. A lock above code 22 is preset eight codes below instead.

| Corner | Transistors (cycles) | Model (cycles) | Error (%) |
| --- | --- | --- | --- |
| tt | 139 | 139 | 0 |
| ss | 139 | 140 | 0.72 |
| ff | 139 | 155 | 11.51 |

These come from the clean-clone `.ci/run` of commit 1ed1064 on 2026-12-22,
with mux16 and fine extracted and the other blocks from their schematics. The
lock flag shows at logic cycle 62 of the deck's 70 at every corner. The 11.5% at ff
is within the 20% of the model agreement row, and its cause has not been
traced.

## Run time

Nearly all of a run is the simulator, whose time grows with the cycles
simulated and the devices in the deck, so each run is cut to the cycles that
its figure needs. The bench prints each part's CPU minutes. At tt, on one
thread of a machine shared with other runs (the times vary by about a fifth
with its load):

| Part | Deck | Cycles | CPU minutes |
| --- | --- | --- | --- |
| Taps | line, tap buffers and band check | 27 | 1.1 |
| Band check threshold | line, tap buffers and band check | 15 | 0.6 |
| Fine sweep | fine cell, DAC and detector | 70 | 1.2 |
| Offset ramp | fine cell, DAC and detector | 13 to 29 | 0.5 |
| Latency and fixed path | `burtap_core` | 13 | 1.4 |
| Whole corner | | | 2.7 to 2.9 |
| Mismatch sample | fine cell, DAC and detector | 56, then 13 to 29 | about 1.0 |

The fine sweep is most of it. A code must be held two cycles for VFINE to
settle, and the deck needs its real loads and the detector, whose decisions
place the offset ramp. At ss the first edge after a code change, 0.45T after
it, lies up to 12.3 ps from the settled delay (code 8) and the second edge
0.15 ps (`python3 -m model.settling ss --hold 3`), so a code held for one
cycle would give steps several picoseconds wrong. The fine sweeps run at a
20 ps time step ceiling (`MAX_STEP_PS` in `model/characterize.py`), which
moved a band delay by at most 0.86%, a fine step by at most 0.55 ps and a
mismatch sample's static phase error by 0.2 ps. The offset ramps keep 10 ps,
because at 20 ps the sweep placed the detector's turn below -6.6 ps at tt while
its ramp read CLK360 early at every skew from -10.5 to -6.1 ps.

The loop bench is dominated by its transistor deck of 70 logic cycles, about
12 to 13.5 minutes a corner under CI's load, against the 30 minutes a corner
allowed. Its tables take about 4 more, so the whole bench takes 15 to 18
minutes. The run times of every bench are in Run time.
