# Design notes

Each failure met while building the receiver, with what showed it, its cause and the change. Runs are `signoff sim signoff/aurtide.toml BENCH --corner C` on the schematic unless stated.

### Comparator offset sigma of 5.6 mV at tt
The comp bench with 30 mismatch samples at tt gave a sigma of 5.62 mV against the 2 mV limit, and 4 of the 30 samples did not flip inside the first ramp of -8 to +8 mV. The input pair (W 4, L 4, 16 um2) alone should give about 1.3 mV, so the latch was suspected. Trial cells, each run with the same 30 seeds, showed it:

| Input pair | Latch nfet | Latch pfet | Tail | Sigma (mV) |
|---|---|---|---|---|
| 4/4 | 2/0.3 | 2/0.3 | 4/0.15 | 5.62 |
| 8/2 | 4/0.5 | 4/0.5 | 8/0.15 | 3.43 |
| 16/1 | 4/0.5 | 4/0.5 | 8/0.15 | 3.40 |
| 4/4 | 4/0.5 | 4/0.5 | 4/0.15 | 2.91 |
| 4/4 | 8/1 | 4/1 | 4/0.15 | 7.41 |
| 4/4 | 8/0.5 | 4/0.5 | 4/0.15 | 2.35 |

The latch nfets set the offset. They start to conduct when dp and dn have fallen a threshold below vdd, so their threshold mismatch is divided only by the gain that the input pair has built on dp and dn by then. A faster tail or a shorter pair lowers that gain, and a long latch device adds capacitance and slows the regeneration that follows. Wide latch nfets at L 0.5 help, while the pfets and the precharge devices barely matter. The ramp was widened to -20 to +20 mV, at 0.2 mV a decision, so that every sample flips.
