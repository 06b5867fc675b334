# Run time

The sign-off run is nearly all ngspice, one thread a run, so its time is the
sum of the decks' simulated cycles times their devices, spread over eight
cores. The figures below come from one `.ci/run` on a clean clone of commit
1ed1064 on 2026-12-22, with an empty HOME, on the eight-core machine. It took
22.9 minutes wall and 151.5 CPU-minutes (user 150.8, system 0.8, from `times`
in `.ci/run`). Of the wall time, the spec rows of `signoff/burtap.toml` took
18.4 minutes and its planted faults 3.7 minutes, and pytest 28 seconds. The
configurations of the drawn blocks ran beside them. The CI run of the same
commit when it landed took 20.2 minutes.

## Each bench

Minutes are wall clock as the bench prints them, on a core shared with the
other runs of the sign-off. CPU minutes are those the bench prints.

| Bench | Part | tt | ss | ff |
| --- | --- | --- | --- | --- |
| loop | model tables (minutes) | 4.19 | 3.42 | 4.63 |
| loop | transistor deck, 70 logic cycles (minutes) | 13.05 | 11.74 | 13.44 |
| loop | whole bench (minutes) | 17.26 | 15.17 | 18.08 |
| loop | whole bench (CPU minutes) | 16.77 | 14.75 | 17.73 |
| swap | transistor deck, 30 logic cycles (minutes) | 6.34 | 5.56 | 6.72 |
| swap | whole bench (minutes) | 8.37 | 7.78 | 8.91 |
| line | whole bench (CPU minutes) | 6.33 | 5.82 | 5.55 |
| ripple | whole bench (CPU minutes) | 2.48 | 2.43 | 2.68 |
| model | one corner (CPU minutes) | 2.70 | 2.90 | 2.81 |
| model | one corner at 1.14 V and 125 °C (CPU minutes) | | | 2.84 |
| model | each of 20 mismatch samples at tt (CPU minutes) | about 1.0 | | |
| spacing | each of 20 mismatch samples at ss (CPU minutes) | | about 0.44 | |

The closed-loop deck stays within the 30 minutes a corner that the
specification allows before a split run is needed. The model bench at ss,
1.14 V and -40 °C (rows `fine_range_slow_cold` and `lock_time_slow_cold`)
stops early, because no operating point is found there (Design failures,
Benches), so its time is not in the table.

## What was cut

The last run before these cuts (commit 91d07f3) took 91.1 minutes and 447
CPU-minutes. The cuts, each checked on our own runs before it was relied on:

| Cut | Saving |
| --- | --- |
| The step bench goes. The loop bench measures one set of tables, runs the model's recovery on them and then the transistor deck preset eight fine steps off the lock, so one deck gives the lock, the static phase error and the recovery | the step bench's 24 to 34 minutes a corner, and a second set of tables |
| The preset is in place at reset (the wrapper forces the register block, its synchronisers and the code registers) instead of written through the register block | 40 of the reference cycles of every d_cosim deck |
| The ripple is judged over 64 ns (three periods of the 50 MHz ripple at 533 MHz sample every phase, 30.01 against 29.97 ps over 200 ns), and the run with the DAC on a clean supply is in `make sweep` | about 14 minutes a corner |
| The fine sweeps of the line and model benches run at a 20 ps time step ceiling (a band delay moved at most 0.86%, a fine step at most 0.55 ps, a sample's static phase error 0.2 ps) | about a third of each fine sweep |
| Every deck saves only the nodes its bench reads | memory and write time of every deck |
| The planted detector fault aims at the project row `model_static_phase_error`, a nominal row of the model bench, rather than the 20 mismatch samples | about 20 CPU-minutes of the faults |
| The model's tables are measured once a run (the step bench ran its latency deck twice at tt) | one latency deck |

Two things were not cut. The loop bench's latency deck still runs twice where
the first run's fixed path moves the lock to another tap (tt and ff in this
run). A leaner select register in retime, which holds 431 of the 950
transistors of the closed-loop deck, was not tried, since the run met its 40
minutes and 260 CPU-minutes without it.

## The machine's own speed

The same work does not always take the same CPU time here. The clean-clone
`.ci/run` of commit 7d12ab0 took 47.2 minutes and 286.4 CPU-minutes, and most
benches read about twice their figures above (spacing about 0.9 CPU-minutes a
sample, the loop bench 25.7 and 28.8 at ss and tt). To tell the circuit's
changes since 1ed1064 (div4's weak paths, retime's stall timer, mux16's wider
leaf PMOS) from the machine, the spacing bench ran on clean clones of both
commits side by side (`signoff sim signoff/burtap.toml spacing --corner ss
--schematic --samples 2 -j 2`): 1.05 and 1.08 CPU-minutes a sample on 1ed1064
and 1.08 and 1.09 on 8e5dc5a. On 1ed1064 alone, with the machine otherwise
idle, the same command read 0.82 and 0.83. The circuit changes cost about 2%,
and the rest is the machine, which ran the 1ed1064 sign-off at about half these
times. The run time of a `.ci/run` here should therefore be read with a
reference, such as one spacing sample, from the same hour.

## The run of commit ab3e2a6

The clean-clone `.ci/run` of commit ab3e2a6 on 2026-12-23, with an empty HOME,
took 51.9 minutes and 339.3 CPU-minutes (user 338.1, system 1.3). The spec
rows took 44.2 minutes of it and the planted faults 6.5. Since the run of
7d12ab0 the loop bench at ff runs to its end again (Design failures, Benches,
Latency deck lost its first toggle), the latency deck runs 20 cycles instead
of 18, and the DAC steers current.

| Bench | Runs | CPU minutes in all | Each |
| --- | --- | --- | --- |
| loop | 3 | 94.4 | 30.4, 31.6 and 32.5 at tt, ss and ff, of which the transistor deck 25.3, 22.6 and 27.1 |
| model | 5 nominal and 20 samples | 92.4 | 6.1 to 9.2 a corner, 2.8 a sample |
| swap | 3 | about 41 (wall) | 14.2, 11.9 and 14.9 minutes |
| line | 3 | 30.0 | |
| spacing | 20 samples | 22.7 | 1.1 a sample |
| retime | 3 | 20.0 | |
| faults | 3 model runs and a logic run | 17.6 for the model runs | |
| ripple | 3 | 15.6 | |

Work is what limits the run, not its longest bench: 339 CPU-minutes over
eight cores take at least 42 minutes, and each loop bench ends well inside the
spec rows' 44. At the machine's speed of the run of 1ed1064 the same work
would take about half as long. The run misses its 40 minutes at today's speed,
and nothing was cut for it here.
