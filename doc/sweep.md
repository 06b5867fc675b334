# Sweeps beyond CI

CI judges every row at tt, ss and ff, and a few rows at the slow and cold
crossing. The runs below go further and are made by hand or by `make sweep`.
Each section gives the command, the date and the commit it ran on.

## Blocks at the crossings

The block decks in `benches/blocks/` run on the schematics of every cell,
so the drawn mux16 and fine cell are simulated from their netlists here.
Besides tt, ss and ff, `burtap.blocks` knows eight crossings of the
specification's ranges:

| Corner | Process | Supply (V) | Temperature (°C) | Passives |
| --- | --- | --- | --- | --- |
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs |
| ss_fast_passives | ss | 1.14 | 125 | bcs |
| ff_slow_passives | ff | 1.26 | -40 | wcs |
| sf | sf | 1.2 | 27 | typ |
| fs | fs | 1.2 | 27 | typ |
| sf_hot_low | sf | 1.14 | 125 | wcs |
| fs_cold_high | fs | 1.26 | -40 | bcs |

Each block was run once on its shortest deck. Blocks without a deck of their
own are exercised by the decks that include them:

| Block | Deck |
| --- | --- |
| rx | `rx` |
| dstage, dline | `rx` (the whole line on RX_CLK) and `mux16` (a stage behind each tap) |
| div4 | `div4`, and `rx` as a load on RX_CLK |
| bbpd, mon_xor | `rx` as loads on RX_CLK, and the retime decks inside burtap_core |
| tapbuf | `fine_drive` and the retime decks |
| mux16 | `mux16` |
| fine, dac | `fine_drive` |
| retime, bandchk | `retime_up_480`, `retime_down_480`, `retime_up_600` and `retime_down_600` (the whole core) |
| mon_avg, mon_ladder, mon_cmp | no deck includes them, so they were not run |

CROSSING_RESULTS
