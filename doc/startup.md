# Start-up and tracking sequence

The loop logic runs on CLK_LOGIC, RX_CLK divided by four, so one logic cycle
is four reference cycles. Every code change goes through the apply handshake
to retime, and a decision that sees a new code can be taken four logic cycles
after the code was loaded (the round trip). The detector reads EARLY high when
CLK360 is early, that is when the path P from RX_CLK to CLK360 is shorter than
one period T, so the delay must grow.

Here we count the coarse code c from 0 to 15, where code c selects tap c+1.
The sequencer and the behavioural controller of the model follow the same
steps with the same counts, and the model's lock cycles are checked against
the logic's in the logic bench.

## Steps

| Step | What the logic does | Logic cycles |
| --- | --- | --- |
| Start | Codes go to band 0, coarse `SEARCH_LOW`, fine 0, loaded on the cycle after the start command, then a wait | 1 + 4 |
| Band search | From band 0 upward, apply the band, wait four cycles, read LINE_LONG through a two-flop synchroniser; stop at the first band that reads long, or at band 7 | 4 a band, up to 32 |
| Coarse search | Fine code 0. Binary search over the coarse codes `SEARCH_LOW` to `SEARCH_HIGH` for the last code k whose path is early. Each probe applies the code, waits the round trip and takes two decisions, and reads early only when both are early | 6 a probe, 3 probes |
| Fine acquisition | At code k, a binary search over the five fine bits, most significant first, keeps a bit when the probe reads early. The result f is the last early fine code | 6 a probe, 5 probes |
| Calibration | Move to k-1 and acquire again, giving f'. The ratio is R = f' - f. A relock that ends at 31 pins, and one that ends at or below f can't come from a working line. In both cases `cal_fail` is set, R is taken from CONFIG.ratio_default and the codes go back to (k, f) for a settling wait of 8 cycles | 6 a probe, 5 probes |
| Start-up re-selection | Load (k-1, f'), then two cycles later re-select up to tap k at f' - R with the measured R, counted as a re-selection, then a settling wait of 8 cycles | 10 |
| Tracking | Decision filter with the tracking threshold (CONFIG.track_threshold, 6). After 24 decisions of one sign the threshold drops to one, with steps paced at the round trip, until the sign turns | |
| Lock | The lock detector counts direction reversals of the fine steps. Lock is asserted at CONFIG.lock_reversals reversals, and LOCKTIME holds the reference cycles from start to lock | |

From the start command to tracking this takes 1 + 4 + 4n + 13 x 6 + 10 logic
cycles for n bands searched, so 109 cycles (436 reference cycles) when band 3
is the first long one.

The search window `SEARCH_LOW` to `SEARCH_HIGH` holds the coarse codes whose
path at fine code 0 lies between T/2 + 0.05T and 3T/2 - 0.05T for every band
the search can choose, at every corner from 480 to 600 MHz, so every reading
of the search is trustworthy. It is taken from the measured tap and path
tables, and the model prints its worst margin. With the multiplexer and the
fine cell drawn and extracted, the codes whose margin holds are 4 to 14 at tt,
3 to 12 at ss and 5 to 15 at ff, so the window is 6 to 11, with a worst margin
of 0.165T, 0.085T and 0.095T (model bench in the sign-off run of commit
a06580b). Code 12 would keep only 0.006T at ss. On the schematic alone the
window was 6 to 12, and the first drawn multiplexer's extra delay took code
12 to -0.001T at ss. A longer fixed path from the tap to CLK360 moves these
codes down and needs a new window.

## Edge swap in tracking

A step up from fine code 31 swaps to coarse code c+1 at 31 - R, and a step
down from 0 swaps to c-1 at R. `force_reselect` swaps to the neighbour that
reaches the same phase, and is refused while `ratio_valid` is low or the code
lies outside the overlap. After a failed calibration R is refined after every
later swap from the code the loop settles to.

## Loss of lock

In tracking, CONFIG.lol_run fine steps in one direction in a row, or a step
that pins because no swap can follow it, set `lol`. The sequencer then relocks
from the coarse search with the band and the ratio kept. Fine acquisition at
the new tap k gives f, and tracking starts from (k, f) after a settling wait
of 8 cycles. A lol_run of 0 turns the detection off, and `lol` stays set until
the next start.
