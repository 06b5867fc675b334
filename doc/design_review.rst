Design review
=============

Faults found in the plan before design work, by working concrete cases
through it by hand at the worst corner, with real loads and the logic's
sequences. A second reading of the plan against the specification added six
more cases (S1 to S6). After the first loop landed, its netlists, benches and
the swap waveform at ss were read again (L1 to L5), and the revised plan was
read against the measured figures, with cases worked by hand through start-up
and calibration (V1 to V4). Runs of the drawn blocks at the crossings of the specification's ranges
added M1 to M8, and a study of the sign-off run's time and a trial of
the README as a new user added M9 to M11. Each row gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it. "Not built yet"
means the part that carries the fix does not exist yet, and its item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff and 480 MHz band 0 is only 0.45T to 0.51T long. The TAP16
       flip-flop alone reads low, so the band search stops on a line of half a
       period and the loop never locks.
     - High
     - LINE_LONG needs TAP16 sampled low and TAP10 sampled high, which holds
       only for D between 1.067T and 1.6T. Bands are spaced geometrically.
     - Row ``band_check_alias`` from the line bench at three corners; row
       ``band_cover``; model bench ``lock_cycles`` at ff and 480 MHz.
   * - R2
     - The flip-flop samples 0.06 to 0.13 ns ahead of its clock, so LINE_LONG
       goes true at 1.00T to 1.03T, below 1.05T.
     - Medium
     - TAP1 is delayed by a replica of the setup time before it clocks the
       flip-flops. Threshold 1.067T within 0.01T.
     - Row ``band_check_threshold`` from the line bench at three corners.
   * - R3
     - An up-swap at code 31 at ss: SEL was clocked by MUXOUT falling before
       its data had settled, so the next rising edge left tap k with code
       31-R, a coarse step early.
     - High
     - retime synchronises on CLK_S (MUXOUT falling plus d_s). The fine
       register loads on the next CLK360 rising edge and SEL on the CLK_S
       edge after that.
     - swap bench with one swap up from code 31 and one down from code 0,
       each held pinned by the loop, at every corner. The late edge of a swap
       down at ss is finding L1.
   * - R4
     - BIST forced two coarse steps, beyond the monitor's full scale, so a
       comparator stuck high passed too.
     - Medium
     - BIST forces one coarse step and compares the difference of two
       readings.
     - Superseded by V3: logic bench ``bist_faulty_coarse_step`` must fail
       BIST.
   * - R5
     - The static phase error budget left out half a fine step, so it summed
       to 23 ps against 20 ps.
     - High
     - Half a step is budgeted. Steps stay under 18 ps and the detector
       offset under 5 ps.
     - loop bench ``spe_ps`` and ``dither_pp_ps``; model bench
       ``spe_signed_ps`` under 20 mismatch samples (row
       ``static_phase_error_mismatch``).
   * - R6
     - A tracking threshold of 4 with a round trip of five decisions cycles
       the code over three steps.
     - High
     - Tracking threshold 6, above the round trip.
     - Logic bench ``tb_loop`` (codes visited); loop bench ``dither_pp_ps``;
       swap bench ``pp_ps``.
   * - R7
     - A preset loop swaps with the default ratio and lands 75 ps off.
     - High
     - PRESET carries a ratio and sets ratio_valid. force_reselect is refused
       while ratio_valid is low. The swap bench measures R first.
     - swap bench; logic bench ``tb_codes`` (refusals) and case
       ``reselect_without_ratio``.
   * - R8
     - After a failed calibration start-up never ends.
     - High
     - Calibration swaps count as the start-up's re-selection, a neighbouring
       band is tried, R is refined after later swaps. Replaced by V1: a
       relock that pins sets ``cal_fail``, takes the default ratio and goes
       on to lock.
     - Logic bench case ``calibration_pins`` (ends in lock with ``cal_fail``
       set); ``tb_start``.
   * - R9
     - The ripple budget covered only part of the path and missed 45 ps.
     - Medium
     - The budget covers the whole path, and a higher VFINE slows the fine
       cell.
     - Row ``supply_ripple`` (ripple bench ``clk360_pp_ps``) at every corner.
       The bench also prints ``clk360_pp_clean_vfine_ps``, the same run with
       the DAC on a clean supply, which reads 9.5 to 15.1 ps more on the
       schematic, so the DAC's tracking cancels part of the path's
       sensitivity.
   * - R10
     - Long decks and mismatch runs need two waves of CI, about 55 minutes.
     - Medium
     - About 300 cycles for the loop deck and 200 for the swap deck, each
       within 15 minutes a corner.
     - Superseded by L3.
   * - R11
     - 1.067 x 1.22 puts a band at 1.301T, so the coarse step at 480 MHz is
       169.4 ps and the fine ratio 1.098.
     - Medium
     - Every band step is at most 1.21.
     - line bench ``fine_ratio`` and ``overlap_pct``.
   * - R12
     - The stage delay range of 110 to 170 ps cannot cover corners and bands.
     - Medium
     - The stage covers 60 to 350 ps.
     - line bench band delays at three corners.
   * - S1
     - One ratio R is measured at one fine code, but the fine delay is not a
       straight line. With 8 ps steps below code 16 and 16 ps above, R = 16
       found near code 0 lands an up-swap from 31 at code 15, and CLK360 jumps
       by over 100 ps.
     - High
     - The fine delay's curvature is bounded so that every ratio calibration
       can find matches a coarse step within the 25 ps swap budget at both
       ends of the range.
     - Row ``swap_window`` (line bench ``swap_error_ps``, max 25 ps, 12.3 ps
       worst) and ``ratio_spread``;
       ``measure.swap_error`` has this case as a known answer. The swap bench
       takes its ratio from the measured tables as calibration would.
   * - S2
     - BIST compares a monitor reading with R fine steps, whose size in
       picoseconds nothing measures, so it fails good weak and strong parts.
     - Medium
     - BIST compares the difference of two readings with the 17 to 21 ladder
       codes that one coarse step gives, widened by 30 ps.
     - Superseded by V3, whose cases cover it.
   * - S3
     - With recovery mode after eight decisions of one sign and a round trip
       of four logic cycles, every normal dither cycle enters recovery mode,
       and the code cycles over four values instead of two.
     - High
     - Recovery mode starts after 24 decisions of one sign, above the longest
       run of 12 in normal dither. Recovery steps are paced at the round trip,
       so the loop does not overshoot.
     - Logic bench ``tb_loop`` (two codes in normal dither, recovery within
       40 logic cycles); loop bench ``dither_pp_ps``.
   * - S4
     - The lock-time budget leaves out calibration in a neighbouring band. At
       480 MHz on a weak part both neighbours pin, and start-up reaches 1,160
       cycles against 1,024.
     - High
     - Each neighbour is tried at its end code first, one extra band and the
       return are budgeted, calibration is capped, and lock time is swept over
       frequency in the model.
     - Replaced by V1: with R at most 15 calibration is one relock at tap
       k-1, and the neighbouring band leaves the common path. Model bench
       ``lock_cycles`` and ``cal_fail_count`` from 480 to 600 MHz.
   * - S5
     - The monitor's XOR reads the mean of the rising and falling edge
       errors, so a rise-to-fall delay difference along the path reads as
       phase error. A bench with two equal clocks misses it.
     - Medium
     - The rise-to-fall delay difference of the whole path is budgeted, and
       the monitor bench drives CLK360 with the worst duty error measured on
       the line, multiplexer and fine cell at that corner.
     - Row ``rise_fall`` (line bench ``rise_fall_ps``, max 10 ps), with the
       fix of L2. Monitor bench: not built yet.
   * - S6
     - The exported codes change on a CLK_LOGIC edge with no valid signal, so
       a controller sampling them on its own clock can read tap k+1 with the
       old fine code during a swap.
     - Medium
     - Band, coarse, fine and ratio are exported as one held snapshot with an
       update toggle and a stated hold time, and CODES and RATIO load in PCLK
       through the same handshake.
     - Logic bench case ``snapshot_async_reader``, a reader on a clock
       asynchronous to CLK_LOGIC through swaps.
   * - L1
     - At ss and 533 MHz a swap down from tap 8 at code 0 to tap 7 at code 13
       puts one CLK360 edge 80 ps late, so the swap reads 82.4 ps peak to
       peak against 80 ps.
     - High
     - The select is decoded ahead of retime's latches, which now hold a
       one-hot leaf and group select, so no decode follows the register and
       t_s stays inside its window.
     - swap bench ``pp_ps`` at every corner (row ``reselect_pp``); block decks
       ``retime_*`` for t_s at 480 and 600 MHz at ss and ff, and the loop deck
       at ss and 600 MHz, both in ``make sweep``.
   * - L2
     - The fine cell tunes only the rising edge, so CLK360's high time shrinks
       by up to 353 ps at ss, and the monitor's XOR reads half of it as phase.
     - High
     - Both edges of CLK360 are to be tuned alike. Open after three
       redesigns (set-reset cell, four-stage and two-stage cascades, each in
       the design failures). The best, the four-stage cascade, holds rise less
       fall within 6.5 ps from MUXOUT but 18.4 ps from RX_CLK at ss, and it
       lengthens the fixed path past the coarse search window, so the product
       keeps the rising-edge cell.
     - Row ``rise_fall`` (line bench ``rise_fall_ps``) at every corner; the
       fine block deck's rise and fall step table at the crossings in
       ``make sweep``. Monitor bench: not built yet.
   * - L3
     - The loop deck ran lock, tracking and the phase step in 440 cycles,
       45 to 53 minutes a corner, and CI took 61 minutes on eight cores.
     - Medium
     - The transistor decks are split into ``loop``, ``step`` and ``swap``,
       each started next to its event, with KLU. The line bench warms up for
       six cycles and runs on KLU, and a mismatch sample measures only the
       codes it left out when its offset moves the lock. Open: the step deck
       and the whole CI run are still over their times.
     - Each bench prints ``minutes``; CI's wall time and CPU-minutes stand in
       the README. ``python -m model.fillcheck tt --seed 9`` compares the
       filled codes with a sweep of all 32, and the Icarus case
       ``test_cosim_preset_lands_at_cycle_10`` shows where a deck's preset
       lands.
   * - L4
     - The fixed path reaches 0.38T at ss and 600 MHz, so on the longest band
       P(14) reads 1.51T, past the 1.5T where the detector's reading turns.
     - Medium
     - The searched coarse codes come from the measured tables, with every P
       between T/2 + 0.05T and 3T/2 - 0.05T. With mux16 and fine drawn the
       window moved from 6 to 12 to 6 to 11.
     - Row ``coarse_search_window`` (model bench ``search_margin_pct``,
       min 0) at every corner, from 480 to 600 MHz.
   * - L5
     - Failure notes quoted block figures from testbenches that were not kept.
     - Low
     - Block testbenches are plain ngspice decks in ``benches/blocks``, run
       by ``make cells``.
     - ``make cells`` from a clean clone.
   * - V1
     - With a fine range of 1.45 to 2.07 coarse steps R reaches 20 to 24, and
       tap k-1 can't relock for up to 72% of start-ups.
     - High
     - The fine range is to be at least 2.1 times the largest coarse step at
       every corner, so R is at most 15 and calibration is one relock. Open
       after the same three redesigns (best 1.79, 2.22 and 1.70 at tt, ss
       and ff). Until then a start-up whose relock pins sets ``cal_fail`` and
       still locks.
     - Row ``fine_over_coarse_calibration`` (line bench ``fine_ratio``, min
       2.1); model bench ``cal_fail_count`` at every corner from 480 to
       600 MHz.
   * - V2
     - After a calibration on a neighbouring band the start-up re-selection
       is refused, because f lies in neither overlap.
     - High
     - Calibration relocks at tap k-1 at f + R, and the start-up
       re-selection goes back to tap k at f with the measured R.
     - Logic bench cases ``cold_start_480``, ``cold_start_533`` and
       ``cold_start_600``, each ending in lock with one re-selection and no
       refusal; ``tb_start``.
   * - V3
     - BIST counts the static phase error twice, so a good part with an
       error opposing the forced step fails.
     - Medium
     - The fine code and the filter are held, the monitor is read with the
       tap moved up one and down one, and half the sum is checked against 17
       to 21 codes widened by 30 ps.
     - Logic bench cases ``bist_offset_plus15_533``,
       ``bist_offset_minus15_533``, ``bist_offset_plus15_600`` and
       ``bist_offset_minus15_600`` (pass) and ``bist_faulty_coarse_step``
       (fail).
   * - V4
     - The lock detector's budget was a quarter of one dither period.
     - Medium
     - The lock-time table budgets two reversals at the measured dither
       period.
     - model bench ``lock_cycles`` at every corner, worst of 480, 533 and
       600 MHz.
   * - M1
     - At ss, 1.14 V and -40 °C the fine range collapses to about 70 ps and
       the model never locks, because VFINE's ends stand still while the fine
       switch's threshold rises in the cold.
     - High
     - The DAC steers binary-weighted PMOS cells into a resistor on a foot
       held at the Vgs of a copy of the fine switch, with a span from a copy
       of the tuned pull-up's on current, so code 0 sits 9 to 108 mV above
       the switch's threshold at every corner and the cells' ceiling does not
       fall with the NMOS threshold (0.169 V of headroom at ss, 1.14 V and
       -40 °C, ``dac_ends`` block deck). The replica-referenced string DAC
       tried first was not kept (Design failures, Multiplexer, fine cell and
       DAC).
     - Rows ``fine_range_slow_cold``, ``lock_time_slow_cold`` and
       ``lock_time_fast_hot_low`` on the model bench: 217.5 ps, 524 and 564
       cycles by ``signoff sim`` on commit ebe4f40, mux16 and fine extracted.
   * - M2
     - At ss below about 60 °C the whole-core decks found no operating point
       without ``itl1`` or ``rshunt``. div4's TSPC nodes and retime's stall
       timer node were held by leakage alone, not a node of the DAC's tree.
     - High
     - Every held node of div4 has a weak path that agrees with its held
       value, and the stall timer's node rests at VSS, filled by each clock
       edge and bled by a long NMOS. The detector's SD and SR are held by
       PMOS gated from DI and CI, and TAIL by one gated from CLK. The
       latency deck has no ``itl1``.
     - ``div4`` and ``retime_stall`` block decks at every corner and crossing
       ``burtap.blocks`` knows, and the model, line, swap, ripple and loop
       benches at ss, 1.14 V and -40 °C (Sweeps beyond CI, Benches at ss,
       1.14 V and -40 °C). The detector's SD, SR and TAIL have gated weak
       paths, and the ``bbpd_held`` and ``rx`` block decks find their
       operating points at all seventeen corners of ``burtap.blocks`` (Sweeps
       beyond CI, Blocks at the crossings). ``retime_up_600`` at sf, 1.14 V
       and -40 °C, where the detector's latch rests at its balance point,
       stands in ``signoff/pending``.
   * - M3
     - At the process skews the fine steps bend, so calibration's ratio
       depends on the code it is measured at and a swap lands far off.
     - High
     - With the current-steering DAC the cell's delay per volt and the span
       follow the same PMOS current, and three half-unit cells lift the first
       four codes, where the delay still rises slowly above the threshold.
     - ``python -m benches.blocks.fine_steps`` in ``make sweep``: every step
       under 20 ps and every swap jump within 25 ps at all thirteen corners
       (Sweeps beyond CI, Fine steps at the process skews, commit ebe4f40,
       schematic, before the bias line's 2 pF, with tt, ss and ff run again
       on it within 1 ps), and ``dac_settle`` within 0.44 ps on the full-scale and
       mid-scale changes at tt, ss and ff (commit fa462c8).
   * - M8
     - With the drawn multiplexer the swap down at ss and 600 MHz left retime's
       select 6.4 ps inside the end of its window.
     - High
     - mux16's leaf PMOS is 1.2 um, in the netlist and the layout, so MUXOUT
       falls sooner. DRC, LVS and the rise spread row of
       ``signoff/mux16.toml`` pass.
     - Project row ``retime_window_margin`` (bench ``retime``, at least 25 ps
       over the four retime decks at 480 and 600 MHz) at tt, ss and ff:
       184.54, 26.21 and 73.34 ps in the clean-clone ``.ci/run`` of commit
       7d12ab0, mux16 extracted.
   * - M9
     - CI took 91 minutes and 447 CPU-minutes on eight cores. The step bench
       repeated the loop's settling and the model's tables, every d_cosim deck
       spent 40 reference cycles writing its preset through the register
       block, the ripple ran 200 ns, and the planted detector fault reran the
       20-sample model row at every corner.
     - High
     - The loop bench carries the eight-step recovery and the model's
       comparison, and the step bench is gone. The bench's wrapper puts the
       first preset in place at reset. The ripple is judged over 64 ns, the
       fine sweeps run at a 20 ps maximum step, decks save only the nodes
       their bench reads, and the detector fault aims at the nominal row
       ``model_static_phase_error``.
     - The minutes and CPU-minutes that ``.ci/run`` printed on a clean clone of
       commit 1ed1064 (22.9 and 151.5), each bench's in Run time.
   * - M10
     - A finished loop or swap run was thrown away for CLK360 edges before any
       window that had no RX_CLK edge within half a period.
     - Medium
     - Edges are judged from one period before the logic edge that takes the
       preset.
     - ``test_edges_are_judged_from_the_take_of_the_preset`` and
       ``test_edges_before_the_receiver_settles_have_no_partner`` in
       ``tests/test_cosimulation.py``,
       on the written case ``tests/cases/cosim_early_edges``.
   * - M11
     - The README named no set-up command, ``make loop`` simulated the
       schematic while the results were extracted, and the run rewrote a
       tracked plot.
     - Medium
     - ``make setup``, then ``make loop`` through ``signoff sim`` on the
       extracted blocks, writing its plot under ``build/``. Only ``make plots``
       rewrites ``doc/plots``, and every plot names its commit and source.
     - The README's Use section, tried from a clean clone of commit eedc1a5
       with an empty HOME: ``make setup``, then ``make loop``, which printed
       the results table's loop figures at tt and wrote
       ``build/plots/loop_tt.png``.
