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
| 6/4 | 16/0.5, 4 fingers | 4/0.5 | 4/0.15 | 2.00 |
| 8/4, 2 fingers | 24/0.5, 6 fingers | 4/0.5 | 4/0.15 | 2.15 |
| 8/4, 2 fingers | 32/0.5, 8 fingers | 6/0.5 | 4/0.15 | 2.81 |
| 8/4, 2 fingers | 12/0.5, 3 fingers | 4/0.5 | 4/0.15 | 1.84 |
| 8/3, 2 fingers | 16/0.5, 4 fingers | 4/0.5 | 4/0.15 | 1.76 |
| 10/3, 2 fingers | 16/0.5, 4 fingers | 4/0.5 | 4/0.15 | 1.72 |
| 8/4, 2 fingers | 16/0.4, 4 fingers | 4/0.5 | 4/0.15 | 1.76 |
| 8/4, 2 fingers | 16/0.5, 4 fingers | 4/0.5 | 4/0.15 | 1.62 |
| 12/4, 2 fingers | 16/0.5, 4 fingers | 4/0.5 | 4/0.15 | 1.49 |

The latch nfets set the offset. They start to conduct when dp and dn have fallen a threshold below vdd, so their threshold mismatch is divided only by the gain that the input pair has built on dp and dn by then. A faster tail or a shorter pair lowers that gain, and a long latch device adds capacitance and slows the regeneration that follows. Wide latch nfets at L 0.5 help, while the pfets and the precharge devices barely matter. The ramp was widened to -20 to +20 mV, at 0.2 mV a decision, so that every sample flips. Rows from 6/4 down use precharge devices of W 2.

Latch nfets wider than 16 um load dp and dn and raise the offset again. The landed cell takes the 8/4 pair (32 um2) with 16/0.5 latch nfets, 1.62 mV at tt (`signoff sim signoff/aurtide.toml comp --corner tt --samples 30`). The 12/4 pair gains only 0.13 mV for 50% more input capacitance on the buffer outputs. Without mismatch the comp bench gives -0.5, -0.3, +2.1 and +0.1 mV at tt, ss_hot, ss_cold and ff_cold, and the decision takes 1.4 to 2.3 ns.

The comp bench first ran with a 200 ps largest step, which put the flip up to 0.4 mV off the ramp. It now takes 10 ps steps.

### Wrong first decision at ss_hot
At ss_hot without mismatch, calibration ends at code 10000 and +6.6 mV, because the first decision, taken with the outputs at +2.2 mV, comes out low (cal bench, saved nodes around 410 ns). The rising comparator clock kicks dp and dn to 2.5 V through the precharge devices, and the tail's fall pulls the common mode of outp and outn down by 160 mV. The disturbance returns through the followers to bp and bn, whose impedances differ by a factor of about 4, so part of it becomes a differential error of 2 to 4 mV while the pair integrates. The search then keeps the MSB and clears every lower bit. The residue stays inside the 12 mV limit, but a balanced balun is the real fix, and the decision is reopened with it. The resized comparator of the note above gives the same codes at every corner.

A deck copied out of a run folder must be run with `set ngbehavior=hsa` in its .spiceinit. Without it the same ss_hot deck gave +33.5 mV before calibration, against +2.1 mV under signoff.

### Co-simulation stopped at ff_cold
With `delay=10p` on the d_cosim model, the ff_cold cal run stopped at its first sample with "time reversal in Icarus Shim VPI". The outputs were scheduled closer to the current time than ngspice's step allows. `delay=100p` keeps them clear, and is still small against the 20 ns clock.

### DAC trim span over corners
The dac bench gave 89.06 mV at ss_cold against the 100 mV minimum of trim_span, and 118.6, 123.3 and 118.6 mV at tt, ss_hot and ff_cold. The unit current was V/R, with R of the same res_high_po as the balun loads, so the resistor corner cancels and the span follows V. V was vdd less the VSG of the pfet diode XMD0, which must run at the unit density (W 1, L 4, about 2.7 uA) to copy into the units. That leaves 0.27 V across R at tt and 0.18 V at ss_cold, where vdd is 1.71 V and the pfet threshold is highest.

We now take V from vdd less the VGS of an nfet diode, about 1.1 V, and copy a quarter of that current into XMD0 with a fifth nfet of the same size. XMD0 and the unit cells are unchanged, so the units stay long and at a low gm/ID. The nfet copy has its drain on vbd, which is only 0.12 V at ss_cold, and it delivers 7% less there than a quarter of its diodes' current (3% less at tt). That loss sets most of the remaining spread.

Trials, span in mV from `signoff sim signoff/aurtide.toml dac --corner C` on the schematic:

| Trial | DAC reference | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 1 | pfet diode XMD0 with R (w 0.35, l 100) to vss, as first landed | 118.6 | 123.3 | 89.06 | 118.6 |
| 2 | R (l 106) from vdd into four nfet diodes of W 5, L 4, a fifth copying into XMD0 | 115.4 | 116.8 | 105.3 | 112.7 |
| 3 | as 2 with nfets of W 20, L 4 and a wider footer | 123.5 | 126.8 | 114.6 | 120.0 |
| 4 | as 3 with R of l 109 to centre the span | 120.4 | 123.6 | 112.4 | 116.9 |
| 5 | as 4 with 33 um of R between the diode gates and drains, so that the diodes see a drain voltage near vbd | 124.2 | 127.5 | 114.7 | 121.1 |

Trial 4 is landed. In trial 5 the copy error fell at every corner by about the same amount, so the spread did not narrow and the extra resistor was dropped. The half-unit step is 0.484 to 0.490 LSB at the four corners.

Further runs of trial 4, outside CI:
- Mismatch, 10 seeds at each corner (the dac deck that signoff writes, with MC_MM_SWITCH=1 and seeds 1 to 10, run by hand because trim_span has no samples): span 117.2 to 121.2 mV at tt, 120.7 to 124.6 at ss_hot, 110.0 to 113.0 at ss_cold and 113.8 to 117.7 at ff_cold. The half-unit step is 0.480 to 0.499 LSB.
- Crossings, the same deck with the corner files swapped: 106.0 mV for ff at 1.71 V and 100 C with typical passives, 117.5 for ff at 1.89 V and 0 C with res high, 121.0 for ss at 1.71 V and 100 C with res low, 122.8 for sf and 117.3 for fs at 1.80 V and 27 C. The ff case at 1.71 V and 100 C is the lowest, with a unit current 9% below that at tt.
- en low, at tt, ss_hot and ff_cold from a transient: the footer XMDF is off and XMDU holds vbd at vdd. XMR0, XMM, XMD0, the footer, the pull-up and the unit sources XU4_0 and XUH_0 each carry under 0.1 nA.
- Noise at tt: 9.554 pA/rtHz against 9.552 before, with the DAC at 2.18 pA/rtHz of it as before and the new reference devices under 0.07 pA/rtHz each.
- The reference draws 13.8 uA at tt in place of 2.7 uA.

The calibration and chain rows were run at every corner with this reference, in the clean pass of the fault check (`signoff run signoff/aurtide.toml --only faults`). Offset after calibration is at most 9.40 mV over the 40 samples (tt sample 5), the final codes lie between 12 and 25, and every chain run has 0 bit errors with an eye of at least 104.6 mV (ss_cold). Without mismatch the cal bench ends at +3.81 mV and code 21 at tt, and at +4.74 mV and code 24 at ss_cold.

### iin above vdd with en low
The cal bench starts with en low and 50 uA held, and iin then sits at 1.93 V at tt. The clamp pfet from iin to vdd (W 1 um) cannot carry the photocurrent, so the current returns through the photodiode's 10 kOhm. This is open and listed. The clamp is sized with the corner work, with its capacitance in the ac and noise runs.

## Review runs

Records of the runs that the review table names, on the schematic.

Calibration with en rising at the reset release (`signoff sim signoff/aurtide.toml cal --corner tt,ss_hot,ss_cold,ff_cold --samples 0`):

| Corner | Before (mV) | After (mV) | Code | I_CG (uA) | I_CS (uA) | vbg (V) | bp (V) | bn (V) | MCG margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -39.4 | +3.81 | 21 | 201.8 | 229.9 | 0.217 | 0.465 | 0.461 | 0.453 |
| ss_hot | +2.07 | +6.63 | 16 | 197.9 | 197.7 | 0.216 | 0.499 | 0.492 | 0.319 |
| ss_cold | -57.0 | +4.74 | 24 | 112.9 | 158.2 | 0.173 | 0.274 | 0.269 | 0.692 |
| ff_cold | -12.4 | -1.03 | 17 | 268.8 | 281.2 | 0.238 | 0.496 | 0.498 | 0.442 |

The tt and ss_cold rows were rerun with the present DAC reference (trial 4 under DAC trim span over corners). The ss_hot and ff_cold rows and the delayed-enable run below are from the first reference and were not rerun without mismatch.

Every run takes 28 cycles, done comes 545 ns after the reset release, and no code is 00000 or 11111. At ss_cold vbg is 0.173 V, under the 0.25 V of the plan, but vbg is made by a resistor branch and not by a transistor sink, so it has no saturation limit. The margin that counts is the common-gate pfet's, source to drain less its saturation voltage, and it is 0.69 V there. I_CG/I_CS is 0.71 at ss_cold, and balance of the two paths is open.

With en rising 200 ns after the reset release at tt (`--at en_delay=200n`), the search waits for en, done comes 745 ns after the release, and the code (21) and residue (+1.74 mV) are those of the run without the delay.

Largest input-referred noise contributions, pA/rtHz averaged over 10 to 600 MHz (noise bench):

| Device | tt | ss_hot |
|---|---|---|
| balun XMCS | 4.00 | 3.63 |
| balun XMSF | 3.08 | 3.57 |
| balun XRLP | 3.19 | 3.25 |
| rgc XRD | 3.09 | 3.12 |
| balun XRLN | 2.97 | 3.05 |
| rgc XRS | 2.99 | 3.05 |
| aux XM2 | 2.41 | 2.96 |
| total | 9.52 | 9.99 |

The common-source side (XMCS and its level-shift follower XMSF) gives the largest part, because its small gm refers the loads' and its own noise to the input with little gain. Balancing the balun lowers both.

