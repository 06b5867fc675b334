# Loop logic

The loop logic (`rtl/`, top `burtap_logic`) runs on CLK_LOGIC, RX_CLK divided
by four, and talks to the analog part through the next codes, APPLY_REQ, the
band, EARLY, LINE_LONG and the monitor's ladder and comparator. Software sees
it through an APB register block on PCLK, and the controller's strobe lines
take the lock codes from a held snapshot. The start-up and tracking sequence
has its own document, Start-up and tracking sequence.

| Module | Clock | Function |
| --- | --- | --- |
| `burtap_logic` | both | Top: register block, synchronisers, loop logic and snapshots |
| `burtap_regs` | PCLK | APB registers, command toggles, capture of the snapshots |
| `burtap_ctrl` | CLK_LOGIC | Loop logic below, with LINE_LONG synchronised |
| `burtap_seq` | CLK_LOGIC | Start-up, calibration, relock, loss of lock, monitor reads and BIST |
| `burtap_filter` | CLK_LOGIC | Decision filter with recovery mode |
| `burtap_codes` | CLK_LOGIC | Codes, ratio, swaps, presets, forced steps and re-selections |
| `burtap_apply` | CLK_LOGIC | APPLY_REQ handshake toward retime |
| `burtap_lock` | CLK_LOGIC | Lock detector on direction reversals |
| `burtap_monitor` | CLK_LOGIC | Monitor read by successive approximation over the ladder |
| `burtap_snapshot` | CLK_LOGIC | Held copy of a word with an update toggle |
| `burtap_sync`, `burtap_pulse_sync`, `burtap_reset_sync` | either | Two-flop, toggle and reset synchronisers |

## Ports

| Port | Direction | Meaning |
| --- | --- | --- |
| `pclk`, `presetn`, `psel`, `penable`, `pwrite`, `paddr[4:0]`, `pwdata`, `prdata`, `pready`, `pslverr` | APB | Register access. `pready` is always high and `pslverr` always low |
| `clk_logic`, `rst_n` | in | CLK_LOGIC and an asynchronous reset. Either reset (`rst_n` or `presetn`) clears both clock domains, and each domain leaves reset on its second clock edge after both are released |
| `early`, `line_long`, `mon_high` | in | Detector decision, band check (synchronised inside) and monitor comparator (synchronised inside) |
| `fine_next[4:0]`, `select_next[3:0]`, `apply_req` | out | Next codes for retime, the select in Gray code |
| `band[2:0]` | out | Band of the line |
| `mon_en`, `mon_ladder[4:0]` | out | MON_EN and the ladder code M4..M0 |
| `code_band`, `code_coarse`, `code_fine`, `code_ratio`, `code_update` | out | Held snapshot of the lock codes for the strobe lines |
| `lock`, `lol` | out | Lock and loss of lock, as levels on CLK_LOGIC |

## Registers

Every register is 32 bits wide, and bits not listed read 0.

| Register | Offset | Bits |
| --- | --- | --- |
| CTRL | 0x00 | 0 enable, 1 start, 2 bist_start, 3 force_reselect, 4 preset_en, 5 mon_start, 6 force_step, 12:8 step amount, 13 step down |
| PRESET | 0x04 | 2:0 band, 7:4 coarse, 12:8 fine, 20:16 ratio |
| CONFIG | 0x08 | 3:0 lock_reversals (2), 13:8 lol_run (16), 19:16 track_threshold (6), 28:24 ratio_default (12) |
| STATUS | 0x0C | 0 lock, 1 lol, 2 cal_fail, 3 reselect_refused, 4 bist_done, 5 bist_pass, 6 busy, 11:8 state, 15:12 re-selections |
| CODES | 0x10 | 2:0 band, 7:4 coarse, 12:8 fine |
| RATIO | 0x14 | 4:0 ratio, 8 ratio_valid |
| MONITOR | 0x18 | 4:0 mon_code, 8 mon_valid, 20:16 BIST reading with the tap up, 28:24 BIST reading with the tap down |
| LOCKTIME | 0x1C | 15:0 reference cycles from start to lock, 31 valid |

CONFIG reset values are given in parentheses. enable and preset_en are
levels. The bits start, bist_start, force_reselect, mon_start and force_step
are commands: writing 1 sends one command and they read back 0. A write to
PRESET while preset_en is set sends a preset. STATUS.busy is high until the
loop logic has taken the last command, and software waits for it to fall
before it sends the next command or rewrites PRESET or the step fields,
because those are read when the command arrives. CONFIG crosses through
plain two-flop synchronisers, so it is written while enable is low.

The state field counts 0 idle, 1 track, 2 start, 3 band, 4 coarse, 5 fine,
6 calibrate, 7 reselect, 8 settle and 9 BIST. The re-selection count and
reselect_refused are cleared by a start. lol stays set until the next start.

A typical cold start writes CONFIG if the defaults don't suit, then CTRL =
0x03 (enable and start), and polls STATUS until lock is set. A loop started
from known codes writes CTRL = 0x10, PRESET with the codes and a ratio, and
then CTRL = 0x11.

## Snapshots

The loop's codes change on CLK_LOGIC edges, and during a swap the tap and the
fine code change together. So that a reader on another clock can't take tap
k+1 with the old fine code, band, coarse, fine and ratio are copied into a
snapshot that changes only together with the `code_update` toggle and then
holds for at least 16 CLK_LOGIC cycles (64 reference cycles, 107 ns at
600 MHz). A controller that passes `code_update` through two flops and takes
the codes when the synchronised toggle changes reads a consistent set as long
as its clock runs at 30 MHz or more. CODES and RATIO are loaded on PCLK
through the same toggle, and STATUS, MONITOR and LOCKTIME through a second
snapshot with the same hold. The code snapshot is frozen while BIST has moved
the tap.

## Monitor and BIST

A monitor read raises MON_EN, waits 16 cycles for the averager, and then
finds the highest ladder code at which the comparator still reads high, one
bit at a time from the top, four cycles a bit. mon_start runs one read at the
present codes while the loop keeps tracking, and MONITOR.mon_code holds the
result in ladder steps of T/256. The monitor's XOR compares RX_CLK with CLK360
on both edges, so the reading counts the rising- and falling-edge differences
together, not the rising-edge phase error alone.

BIST waits for lock, holds the fine code and the filter, and reads the
monitor with the tap moved up one and then down one. For a static error m
smaller than the coarse step tau the two readings are tau + m and tau - m, so
their sum is twice the coarse step whatever the error. That holds only while
CLK360's falling edge follows its rising edge. The fine cell tunes the rising
edge alone (row rise_fall), so as built each reading also carries the
falling-edge difference, and BIST can fail a good part. One coarse step is 17
to 21 ladder codes for a line between 1.05T and 1.3T, and we widen that by
30 ps, which we take as 4 codes (7.3 ps a code at 533 MHz), so BIST passes for
a sum of 26 to 50. At 480 MHz 30 ps is 3.7 codes and at 600 MHz 4.6 codes. A
tap at either end of the line can't be moved both ways, so BIST reports a
fail there. The loop returns to the held codes and tracks again afterwards,
with lock low until the lock detector sees its reversals again.

## Logic bench

`make logic` (or `build/venv/bin/python -m benches.logic`) runs the reset
test and the cocotb cases and prints `failures`, `cases` and
`unknown_outputs`. The reset test (`tests/rtl/tb_reset.sv`) drives every
input of `burtap_logic`, with random APB traffic that sends every command, on
two unrelated clocks, and counts output bits that are not 0 or 1 at every
edge after reset. The cocotb cases (`benches/logic_cases.py`) run the RTL in
Icarus closed around the model's plant (`model/plant.py`) on the typical
tables in `tests/cases/model_tables_tt.json`. Each CLK_LOGIC edge runs four
reference cycles of the plant with the logic's outputs, and the next edge
reads the decision of the last of them. The plant's monitor reads the
averaged rising-edge error alone, so the BIST cases below do not see the
falling-edge difference that the built XOR also reads (Monitor and BIST).

| Case | Pass condition |
| --- | --- |
| cold_start_480, _533, _600 | Lock in track state, one counted re-selection, reselect_refused and cal_fail and lol low, RATIO within one code of the plant's own ratio at the locked tap, LOCKTIME within 16 cycles of the bench's count |
| calibration_pins | Fine range scaled to 0.8 of a coarse step and the lock point at code 12.5 of tap 10: lock with cal_fail set, RATIO at ratio_default, codes within two of the lock point |
| bist_offset_plus15_533, minus15_533, plus15_600, minus15_600 | Detector offset of +15 or -15 ps: BIST done and passed, each reading within two codes of the plant's averaged error, lock again afterwards |
| bist_faulty_coarse_step | Tap k+1 only 10% of a coarse step after tap k: BIST done and failed |
| lol_frequency_step | Locked at 533 MHz, the reference steps to 600 MHz: lol set, lock again on another tap without cal_fail |
| reselect_without_ratio | With loss of lock turned off (CONFIG.lol_run 0), force_reselect after a preset with ratio 0 is refused with the tap unchanged, and accepted once a preset brings the ratio back |
| snapshot_async_reader | A reader on a 42.6 MHz clock takes the exported codes through swaps and two forced re-selections: every capture is a set the loop held, the exported codes change only with code_update and hold 16 cycles |
| model_lock_480, _533, _600 | Lock from a 0.4T phase error in the RTL and in `model.loop.lock_from_reset`: same band, tap and ratio, and LOCKTIME within 16 reference cycles of the model's |

The planted fault `tests/faults/ratio_sign.patch` takes the ratio with the
wrong sign. It is invisible only where the ratio is 16, so the cases at
three frequencies catch it.

## Co-simulation

`benches/cosim/burtap_cosim.sv` puts `burtap_logic` into ngspice's d_cosim for
the transistor decks. An APB master on CLK_LOGIC (PCLK is CLK_LOGIC there)
writes the schedule file's commands into the register block five cycles
ahead, so that a preset, step or re-selection reaches the code controller on
its scheduled cycle. The first preset needs preset_en to be set first and
lands on log cycle 10. The schedule lines are `CYCLE preset BAND COARSE FINE
RATIO`, `CYCLE step N up|down`, `CYCLE reselect` and `CYCLE start`, where a
start replaces the enable at cycle 8 and runs a cold start.
