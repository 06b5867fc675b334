Design review
=============

Faults found in the plan before design work, by working concrete cases
through it by hand at the worst corner, with real loads and the logic's
sequences. A second reading of the plan against the specification added six
more cases (S1 to S6). Each row gives the failing case, its severity, the fix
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
       ``band_cover``. Model lock time: not built yet.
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
       each held pinned by the loop. Met at tt and ff. Still open at ss,
       where the edge after the swap down comes 82 ps late, most likely
       because the select path is too slow for a swap to an earlier tap.
   * - R4
     - BIST forced two coarse steps, beyond the monitor's full scale, so a
       comparator stuck high passed too.
     - Medium
     - BIST forces one coarse step and compares the difference of two
       readings.
     - Not built yet (monitor sweep and BIST logic).
   * - R5
     - The static phase error budget left out half a fine step, so it summed
       to 23 ps against 20 ps.
     - High
     - Half a step is budgeted. Steps stay under 18 ps and the detector
       offset under 5 ps.
     - loop bench ``spe_ps`` and ``dither_pp_ps``. Model under mismatch: not
       built yet.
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
     - swap bench; logic bench ``tb_codes`` (refusals).
   * - R8
     - After a failed calibration start-up never ends.
     - High
     - Calibration swaps count as the start-up's re-selection, a neighbouring
       band is tried, R is refined after later swaps.
     - Not built yet (start-up sequencer and calibration).
   * - R9
     - The ripple budget covered only part of the path and missed 45 ps.
     - Medium
     - The budget covers the whole path, and a higher VFINE slows the fine
       cell.
     - Not built yet (ripple bench).
   * - R10
     - Long decks and mismatch runs need two waves of CI, about 55 minutes.
     - Medium
     - About 300 cycles for the loop deck and 200 for the swap deck, each
       within 15 minutes a corner.
     - Run minutes printed by the loop and swap benches. Still open: the
       loop deck takes 45 to 53 minutes a corner and the swap deck 25 to 31.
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
     - Not built yet (monitor sweep and BIST logic). Logic bench cases with a
       weak part, a strong part and a faulty coarse step come with it.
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
     - Not built yet (start-up sequencer and model).
   * - S5
     - The monitor's XOR reads the mean of the rising and falling edge
       errors, so a rise-to-fall delay difference along the path reads as
       phase error. A bench with two equal clocks misses it.
     - Medium
     - The rise-to-fall delay difference of the whole path is budgeted, and
       the monitor bench drives CLK360 with the worst duty error measured on
       the line, multiplexer and fine cell at that corner.
     - Row ``rise_fall`` (line bench ``rise_fall_ps``, max 10 ps), still open. At tt
       the fine cell tunes only the rising edge, so the falling edge of
       CLK360 stays put and the difference reaches 244 ps at code 31. Monitor
       bench: not built yet.
   * - S6
     - The exported codes change on a CLK_LOGIC edge with no valid signal, so
       a controller sampling them on its own clock can read tap k+1 with the
       old fine code during a swap.
     - Medium
     - Band, coarse, fine and ratio are exported as one held snapshot with an
       update toggle and a stated hold time, and CODES and RATIO load in PCLK
       through the same handshake.
     - Not built yet (register block and exports).
