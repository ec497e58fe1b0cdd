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

With the balanced balun the cal bench at ss_hot decides every bit right, the first at +9.0 mV and the last at +3.5 mV, and ends at -2.0 mV. The outputs still take a differential kick of -6 to -8 mV within 0.5 ns of each rising comparator clock, always negative, so the kick is the latch's own asymmetry rather than the loads. It comes after the input pair has integrated, and the comp bench (the comparator alone, without mismatch) gives -0.50, -0.30, +2.10 and +0.10 mV at tt, ss_hot, ss_cold and ff_cold. The project row comparator_offset_nominal holds that offset within 2.5 mV at every corner.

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
The cal bench starts with en low and 50 uA held, and iin then sat at 1.93 V at tt. The clamp pfet from iin to vdd (W 1 um) could not carry the photocurrent, so the current returned through the photodiode's 10 kOhm and M2's gate rose above vdd. The clamp is now W 10 um in two fingers. The powerdown bench (en low, 100 uA of light) gives iin 27.6 to 37.2 mV above vdd at the four corners, at 1.71 and 1.89 V, against the project's 50 mV row. Its drain adds about 10 fF to iin, which the ac and noise runs include.

The same bench found 123 to 159 uA of supply current with en low. The buffer sources are now cut through a footer on the follower reference, and the DAC reference has an enable of its own, so the idle current is 50.8 to 51.0 uA at the four corners, of which 50 uA is the external reference.

### Balun balance
The common-source side carried a fifth of the signal: at tt and 100 MHz bp gave 1262 Ohm and bn 278 Ohm of the input current, because XMCS ran at a VSG of 1.35 V behind a level-shifting follower, with 0.53 mS against 2.33 mS of the common-gate device. We tried four balun cells, each with the ac bench and the cal bench (without mismatch) at tt, ss_hot, ss_cold and ff_cold.

| Common-source bias | I_CS/I_CG | balance | Result |
|---|---|---|---|
| gate AC-coupled, V/R replica diode | 1.08, 0.73, 1.51, 1.38 | 1.03 at tt | DC tracking too loose, ff_cold ends at code 31 |
| AC-coupled, copy of a one-finger replica of XMCG, both L 0.15 | 1.45 at tt | | DIBL of L 0.15 pfets at unequal VSD |
| the same, XMCS L 0.25 | 1.01, 1.14, 0.85, 0.98 | 1.21, 1.25, 0.92, 1.35 | gm tracks badly, XMCG velocity-saturated at L 0.15 |
| the same, XMCS cascoded on vbg | 0.69 at tt | 0.54 at ss_cold | cascode leaves XMCS no VSD at 1.71 V |
| XMCG and XMCS both L 0.25, replicas one finger each | 1.03, 1.02, 1.09, 1.01 | 1.03, 1.04, 0.98, 1.06 | landed |

The landed cell couples XMCS's gate through 2 pF, and takes its bias from a one-finger replica of XMCG on the same vbg and rgc_out, through an nfet mirror and a one-finger diode of XMCS. No loop is formed. The differential transimpedance rose by 4 dB at tt (66.8 dBOhm), and the project row balun_balance holds the ratio between 0.8 and 1.25 at every corner.

Two faults of the first cut showed in the cal bench. The bias hold was a pfet, which could not conduct with csg near 0.8 V, so csg settled through the 100 kOhm feed while the search ran and the code steps grew from 8 to 15 mV; it is now an nfet. The vbg filter, pulled to vdd while en is low, still moved by 2 mV at the first decision, so a second nfet bypasses its resistor while hold is high. Hold is `half`, which is high from reset until done. With both, calibration without mismatch ends at -2.7, -2.0, -3.3 and -0.2 mV at tt, ss_hot, ss_cold and ff_cold.

## Drawn core

The input stage (aurtide_rgc with aurtide_aux) and the balun are drawn by layout/core.tcl, a Magic script that places the PDK's own device generators and wires them by hand. `make gds` runs it and writes build/layout/*.gds, and `make layout` also renders doc/core_layout.png with layout/render.py (KLayout, the PDK's layer colours). The PNG is generated and committed, and shows the three cells side by side as they are placed in the unchecked cell aurtide_core.

Every MOS follows one pattern. Its gate contacts are joined on m1 into a strap left of the guard ring, and drains and sources are joined by m2 bars over the fingers that run out to the right. Nets between devices run on m3, and on m4 under the MIM caps. Each port is labelled on metal in its cell.

| Cell | Size (um) | Floorplan |
|---|---|---|
| aurtide_rgc | 20.5 x 42.4 | XMF, M1 and the clamp XMC on the vss rail, RS and RD upright above them, vdd rail on top |
| aurtide_aux | 27.7 x 32.8 | M2 and M3 stacked in shared guard rings, RB above, the 0.3 pF XCC beside them |
| aurtide_balun | 81.0 x 57.9 | bias nfets and XRB at the left, the load array in the middle, the vbg replica, its pull-up XMGU and its filter at the right, the pfet row above, the three MIM caps on top |

### Matching
- The loads are one generated array of six bars of 5.73 um: dummy, XRLP, XRLN, XRLN, XRLP, dummy. Each load is two bars in series, so both centroids sit at the array's centre. The dummies have both ends on vss.
- XMCG is drawn as two halves of nine fingers with the replica XMPR between them, in its own well. Each half carries one more finger at its outer end, with every terminal on in.
- The four dummies are listed in the balun schematic under DUMMIES, so the extracted netlist and the schematic hold the same devices. LVS drops them as shorted.

XCC (2 pF, 32 x 32 um) is drawn as two caps of 22.57 um, since the generator stops at 30 um a side. LVS compares the summed area, 1018.8 against 1024 um2.

### Resistors in bars
Long resistors are drawn as bars in series: XRB in 7, XRDR in 8, XRF in 2 and each load in 2. LVS sums the bars' lengths and holds them to the schematic within 1%, so each bar is L/n. Every bar brings its own contact head, so the drawn values are higher than the schematic's single devices. With the kit's model at tt:

| Resistor | Schematic (Ohm) | Drawn (Ohm) | Change |
|---|---|---|---|
| XRLP, XRLN | 1786 | 1859 | +4.1% |
| XRB | 110575 | 116357 | +5.2% |
| XRDR | 96625 | 103370 | +7.0% |
| XRF | 20893 | 21857 | +4.6% |

XRDR and XRR divide the replica branch, so the higher XRDR lowers vbg by a few mV. The loads raise the transimpedance by 0.3 dB. The schematic keeps single devices.

### Checks
`signoff run signoff/core.toml` gives SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match for all three cells, and core_stability met on the extracted core. The extracted wiring is 43, 64 and 348 fF in rgc, aux and balun. In the balun 92 fF of it lies between in and csg, in parallel with XCC. The loop bench carried the bias and the buffer as schematics until both were drawn (section "Drawn buffer and bias").

Three failures came up while drawing:
- LVS first failed on every split resistor. The bars had been shortened to keep the schematic's value, and LVS compares lengths (XRB 104.09 against 110 um). The bars are now L/n, and the value rises as tabled above.
- Magic reported capm.11 where the via3 pads of in and stack came within 1.34 um of XCC2's MIM. The m4 tracks under the caps were moved down.
- core_stability first counted as met on the schematic, because core.toml listed the bias and the buffer without a layout. They are now included by benches/loop.sp, and listed only where they are cells (signoff drops the deck's own copies then).

The planted fault balun_load_open (tests/faults/balun_load_open.patch) leaves out the via that ties XRLN's vss end to its strap. In the faults check of `signoff run signoff/core.toml` LVS fails: 15 nets in the layout against 14, and port vss lacks one res_high_po end.

### Extracted figures
Runs are `signoff sim signoff/aurtide.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold -j 2` with the three drawn cells extracted (capacitance only) and the other blocks as schematics. The phase margin is the core_stability row of `signoff run signoff/core.toml`. The schematic column is the same bench at tt with `--schematic`.

| Figure | Schematic, tt | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz (dBOhm) | 66.76 | 67.06 | 68.76 | 63.93 | 65.44 |
| -3 dB bandwidth (MHz) | 1325.5 | 1087.9 | 822.9 | 963.0 | 1305.7 |
| Input noise, 10 to 600 MHz (pA/rtHz) | 8.09 | 8.15 | 8.78 | 8.65 | 8.67 |
| Loop phase margin (deg) | 64.40 | 64.16 | 70.82 | 81.25 | 62.06 |
| Balun balance | 1.033 | 1.030 | 1.042 | 0.970 | 1.056 |

Every row and the bandwidth stretch are met at every corner. The bandwidth at tt fell from 1326 to 1088 MHz. With only the balun extracted it is 1096 MHz, and with only the input stage 1288 MHz. On the schematic with the present wire loads, the loads split into two series halves give 1321 MHz, and the balun's extracted wiring at bp and bn (23 and 18 fF) added to Cwire_bp and Cwire_bn gives 1169 MHz, so those two nodes take most of the loss, and the rest comes with the balun's other parasitics and junctions.

### Whole circuit on the drawn core
With the drawn cells extracted, the cal bench could no longer probe XMCG and XMCS, since the extracted balun holds them finger by finger and has no single device of either name. The probes gave zero and the current ratio divided by zero, so every cal run failed. cal now prints the balun's node levels and the common-gate pfet's VSD (`mcg_vds_v`) in place of the currents and the saturation margin, and the quoted crossings row on the current ratio was taken out. The balance itself is held by the ac bench's row.

The rows that use the whole circuit were run once on the extracted core (`signoff sim signoff/aurtide.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold -j 2`):

| Row | Result |
|---|---|
| Offset after calibration, 10 samples a corner | worst 8.24 mV (tt, sample 7), 40 runs |
| Offset before calibration, quoted | worst 48.0 mV |
| Reset release to done | 545.2 to 545.3 ns |
| PRBS-7 bit errors | 0 at every corner |
| Eye at 1 Gb/s | worst 153.2 mV (ss_cold) |
| Supply power | 3.62 mW at tt |
| Trim span, powerdown and comparator rows | met at every corner |

Without mismatch, calibration ends at +5.3, +6.6, +0.6 and -0.6 mV at tt, ss_hot, ss_cold and ff_cold, on codes 15, 15, 14 and 15.

### Half-unit step at the crossings
With the drawn core, `make crossings` gave a half-unit step of 0.41 LSB at sf and 0.39 LSB at ff with res and cap high, against 0.45 to 0.55. The output was still settling when the dac bench read it (saved nodes of the ff_rc_high run). A full-scale code step swings bn by 120 mV, which kicks the common-source gate through XMCS's Cgd by about 1.4 mV. The kick decays with 25 ns while hold ties csg to its replica, and with 200 ns through the 100 kOhm feed after the release, so the mid level read 50 ns after the step was 0.9 mV low and the half level read 50 ns after the release was 1.5 mV short. The bench now holds each level for 400 ns or more and reads the half level 1 us after the release, which gives 0.481 to 0.485 LSB at tt, sf and ff_rc_high. The search itself waits 40 ns a bit, and an 8-LSB trial leaves about 0.6 mV of kick at its decision, which the sampled cal runs include.

## Drawn buffer and bias

The output buffer and the bias block are drawn by layout/buffer.tcl and layout/bias.tcl in the same manner as the core: the PDK's device generators, hand wiring, and the shared helpers in layout/helpers.tcl. Two general helpers were added there. `interleave` draws several devices of one size as the fingers of one generated array, with a net named for every diffusion column, and `tap` draws a substrate tap under a vss rail. The existing cells come out of `make gds` unchanged (an XOR of their GDS against the previous helpers gives no shapes).

Both cells are listed in signoff/core.toml, so benches/loop.sp now runs the whole local loop on extracted netlists and its own copies of the two schematics are dropped.

| Cell | Size (um) | area_um2 | Wiring (fF) | Floorplan |
|---|---|---|---|---|
| aurtide_buffer | 36.6 x 20.2 | 739.3 | 166 | four slices P N N P, each a follower half under its source half, vss rail at the bottom, vdd rail on top |
| aurtide_bias | 107.6 x 87.6 | 9425.8 | 792 | the two nfet mirrors at the bottom, the small nfets and the pfet row above them, m4 tracks between the pfet row and the resistors, the resistors under the MIM caps |

### Pins

| Cell | Pin | Layer | x, y (um) |
|---|---|---|---|
| aurtide_buffer | bn, bp | m2 | 0.3, 1.7 and 0.3, 2.5 |
| | vbf | m2 | 0.3, 11.2 |
| | outp, outn | m3 | 36.3, 10.9 and 36.3, 12.1 |
| | vss | m1 | 18.0, 0.4 (rail y 0 to 0.8) |
| | vdd | m2 | 18.0, 19.8 (rail y 19.4 to 20.2) |
| aurtide_bias | ibias | m2 | 0.2, 3.0 |
| | hold, en, span | m2 | 0.2, 22.8 and 0.2, 24.4 and 0.2, 25.2 |
| | vbf, vbc, vbp, vbb, vbd | m3 | 107.2, 38.6 / 39.4 / 41.0 / 42.6 / 48.2 |
| | vss | m1 | 50.0, 0.4 (rail y 0 to 0.8) |
| | vdd | m2 | 50.0, 87.2 (rail y 86.8 to 87.6) |

### Buffer
- Each follower and each source is drawn as two halves of eight fingers (the schematic has XMFPA and XMFPB and so on, at the same total W). A follower's body is its own source, so the two followers need separate wells and cannot share an array. The slices are placed P N N P, so both outputs have their centroid at the cell's centre.
- Every half carries one dummy finger at each end, with every terminal on its own source, so each real finger sees the same neighbours. LVS drops them as shorted.
- bp and bn run as a pair of m2 buses under the followers, and outp and outn as a pair of m4 tracks of equal length to the right edge.
- The cell has only pfets, so a p+ tap under the vss rail ties the substrate. Without it the extraction had a floating substrate node.

### Bias block
- ibias mirror: XMN0 and its three copies are one array of 20 fingers (W 10, L 2), copies split two and two on either side of XMN0, so every centroid is at the array's centre. XMN0's source is vss and the copies' is nfoot, so an off finger separates XMN0 from the copies on each side.
- DAC reference mirror: XMR0 to XMR3 and XMM0 to XMM3 are one array of single fingers (W 20, L 4), R R M M M M R R, with the XMR drains tied to the gate pads.
- DAC diodes: XMD0 to XMD3 and XDIODE0 to XDIODE3 are one array (W 1, L 4), D X X D D X X D. The shared drains are tied to the gate pads, so only vdd and dsrc need bars.
- XMPF and XMPC share their vdd column in a two-finger array with a dummy at each end.
- The end fingers of the nfet arrays and the separators have their gates on the guard ring (vss). The separators and the nfet end fingers are not shorted, so LVS keeps them, and they are listed under DUMMIES in the schematic. The pfet end fingers are shorted and dropped.
- Resistors are bars of L/n with both ends at the bottom: XRVP 6, XRC 2, XRVB 8, XRBR 4, XRD 4 and XRDF 44 bars. They lie under the caps, whose bottom plates are vdd except XCBS's.
- XCVP is XCVP1 (30 x 30 um) and XCVP2 (16 x 16 um), the same 1156 um2 as the 34 x 34 um cap. XCVP2's top plate reaches XCVP1's over XCVB on m4.

### Checks
`signoff run signoff/core.toml` gives SIGNOFF PASS with both cells: zero DRC errors in the KLayout deck and in Magic, LVS match for all five cells, and every row met at the four corners.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| buffer_bw_100ff (MHz) | at least 1500 | 1960.3 | 1657.9 | 2176.1 | 2231.2 |
| bias_currents (%) | at most 12 | 5.69 | 5.43 | 9.65 | 5.81 |
| core_stability (deg) | at least 45 | 50.46 | 50.85 | 67.44 | 51.22 |

buffer_leaf drives each input through a copy of XRLP from 0.44 V and loads each output with 100 fF. The buffer's pole is held at 2.5 times the front end's 600 MHz bandwidth row, which costs the chain at most 12% of its bandwidth as one more real pole. On the schematic the buffer gives 2664.6 MHz at tt and 2246.1 MHz at ss_hot.

bias_leaf loads each output with a copy of its load at its in-circuit drain level (vbf with XMSP's size at 1.21 V, vbp with XMPL's at 1.43 V, vbb with XMB and its degeneration at 1.35 V, vbd with a DAC unit at 1.05 V). vbc drives M3's size as a cascode on a copy of M2 whose gate a bench servo sets for 220 uA at M2's design VDS of 0.354 V, so M3's current shows how far vbc moves M2 off that VDS. The DAC unit's design value is a quarter of a bench copy of the XRD branch, since its current follows the resistor corner by design. The other design values are 450, 220, 160 and 220 uA.

| Current (uA) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vbf | 435.9 | 447.1 | 413.6 | 427.1 |
| vbp | 221.2 | 217.3 | 212.4 | 227.2 |
| vbb | 165.4 | 155.5 | 159.1 | 169.3 |
| vbd (design) | 2.620 (2.778) | 2.194 (2.320) | 2.761 (3.056) | 3.210 (3.394) |
| vbc | 222.7 | 228.9 | 207.7 | 217.3 |

The schematic gives 3.38, 5.22, 8.08 and 5.10% at the same corners, its worst being vbf at ss_cold. The drawn block's worst is vbd at ss_cold, where XRD's four bars add contact heads and lower the reference current by about 2% against the bench copy. The rows' runs are those of `signoff run signoff/core.toml` (build/signoff/core), and `signoff sim signoff/core.toml bias_leaf buffer_leaf loop --corner tt,ss_hot,ss_cold,ff_cold -j 2` gives the same figures.

### Buffer bandwidth lost to the wiring (every corner)
The first extracted buffer gave 1959 MHz at tt (1960 MHz as drawn now) against 2665 MHz on the schematic. With every extracted wiring capacitor removed from the run's netlist the figure was 2670 MHz, so the loss is all wiring. Removing only the capacitors on outp and outn gave 2276 MHz, and only those on bp and bn 2318 MHz. Each output carries about 28 fF to vss and 15 fF to vdd, a good part of it the follower wells (0.12 fF/um2 to the substrate), which the device model does not hold. The layout was kept, since the row holds with 10% margin at ss_hot. Once the buffer's extraction joins the whole circuit, the ac bench's bandwidth at ss_hot is expected to fall from about 811 MHz to about 770 MHz, by summing the poles in quadrature, which would miss the 800 MHz stretch row.

### Failures while drawing
- Magic reported met3.2 in the buffer where the via2 pad on a follower's well tie and the via3 pad of the output track left a notch of 0.27 um on the output riser. The riser is now 0.5 um wide.
- The array helper was first named `array`, which replaced Tcl's own command and broke every script that sourced the helpers. It is now `interleave`.
- Dummy gates tied to the next diffusion column failed met1.2 in the L 2 and L 4 arrays, since the generator's gate pads are L wide and leave 0.03 um beside the column. These dummies are now tied to the guard ring.
- `mos` at W 0.5 puts its drain and source bars 0.25 um apart at 0.26 um width, so they overlap and short. The three en pull-ups XMBU, XMBBU and XMDU are now W 1, which only makes them pull up faster.
- The MIM generator draws the bottom plate's contact strip 1.5 um beyond the cap's right side, which gave capm.11 and met3.2 with caps 1.5 um apart. The caps are now 3 um apart.
- LVS first counted 15 nfets against 12, since the mirrors' off dummies are not shorted. They are listed under DUMMIES in the schematic.

## Drawn comparator

layout/comp.tcl draws aurtide_comp with the PDK's device generators and hand wiring, in the style of the drawn core. The cell is 76.6 x 37.6 um (aurtide_comp.area_um2 = 2880.2), with the kickback filter at the left, the StrongARM core in the middle and the output inverters and NAND latch at the right.

| Region | Contents |
|---|---|
| Filter, x 0 to 9 um | XRFP and XRFN as one four-bar array (dummy, P, N, dummy), with XCFN and XCFP stacked over the bars on one shared m3 bottom plate |
| Core, x 11 to 52 um | from the vss rail up: the tail switch, the tail line, the gate lines, the input pair, the dp and dn lines, the latch nfets, the on and op lines, the latch pfets with the four precharge pfets, the clock line |
| Logic, x 50 to 76 um | one row of nfets and one of pfets below a vdd strap, in eight columns, with three m3 tracks between them, from y 4.9 to 19.8 um so that the tracks clear the gate lines' ends and the on and op drops stay short |

| Pin | Layer | x, y (um) |
|---|---|---|
| inp | m3 | -0.3, 34.705 |
| inn | m3 | -0.3, 33.705 |
| clk | m3 | 75.9, 1.3 |
| q | m3 | 75.9, 11.3 |
| vdd | m2 | 10, 36.7 (rail along the top edge) |
| vss | m1 | 10, -0.05 (rail along the bottom edge) |

### Matching
The core is drawn once as its p side, in a cell of its own left of an axis, and placed twice: as drawn and mirrored. Each mirrored device takes the place of its n-side partner, so every matched device is two halves in the order p, n, p, n across the axis (XM1A, XM2A, XM1B, XM2B and so on), and every wire of dp, on and filtered_p has an exact mirror on dn, op and filtered_n. The three line pairs that the halves share (gate, drain and output lines) swap tracks at the axis, one line jogging on m3 and the other crossing on m4, so each net spends the same length on either track. Where a pair runs on past one side of the core (the gate lines to the filter, the output lines to the logic), it is drawn on as far past the other side too. The logic is mirrored about its own axis in the same way, with q and qb swapping tracks at the middle.

- The input pair and tail switch are split in the schematic as well (XM1A/B, XM2A/B at W 8, XM0A/B at W 6), as are the latch devices (XM3A/B, XM4A/B at W 8, XM5A/B, XM6A/B at W 4).
- The outer halves of the input pair and of the latch pfets carry a dummy finger at each end, with every terminal on tail or vdd. LVS drops them as shorted, so the schematic lists no dummies.
- The latch nfets have no dummies, because theirs would sit on dp and dn (see below).
- The filter's end bars are dummies with both ends on vss.

### Figures
The first drawn cell decided in up to 2472 ps at 1 mV (ss_cold), against 1591 ps on the schematic, and missed the 2 ns of comparator_decision. Removing one net's coupling capacitors at a time from the extracted netlist at tt put the loss on on and op (245 ps), onb and opb (150 ps), set_n and reset_n (90 ps), dp and dn (70 ps) and q and qb (55 ps). A probe of the stages at ss_cold showed where it went: dp fell 180 ps later than on the schematic, the latch took 320 ps longer to part by 100 mV, and the logic from a 500 mV split to the cell's q took 530 ps against 240 ps.

We changed the cell as follows, each step tried first on the extracted netlist with its device sizes edited:
- The inverters and the NAND latch are three times their former widths (XM19 to XM22 at W 1.26, XM23 and XM25 at W 2.52, XM24 and XM26 at W 1.26, XM11 to XM18 at W 3). The first inverters keep their pfet as wide as the nfet, so the threshold stays below the latch's common-mode dip. This alone took 220 ps off at ss_cold.
- The latch nfets XM3 and XM4 went from L 0.5 to L 0.25 at the same W 16, which regenerates 250 ps faster at ss_cold under the same wiring. L 0.3 kept 0.084 mV of memory at ss_hot and was 34 ps slower at ss_cold, and L 0.4 kept 0.076 mV and was 150 ps slower.
- The tail switch went from W 4 to W 12 in all, so the tail falls faster under its 23 fF of wiring and 27 um2 of dummy diffusion. It moved the memory by less than 0.002 mV.
- The logic's nfet row was raised by 5 um and its pfet row by 7.6 um. The q and qb tracks then clear the gate lines' ends, and the on and op drops to the first inverters shortened from 18 and 20.5 um to 12 and 14.5 um.
- op's extra length at the left end of the core was 2.5 um too short, which had left on with 0.2 fF more to vss than op. Drawn to on's length, it brought the offset from +0.39 to -0.01 mV at tt.

The comp bench of signoff/aurtide.toml on the extracted comparator (a local `[[cell]]` entry with its GDS and `parasitics = "c"`, `signoff sim CONFIG comp --corner tt,ss_hot,ss_cold,ff_cold -j 2`):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset_mv, first cell | +0.59 | +0.59 | +0.39 | +0.59 |
| offset_mv | -0.01 | -0.01 | -0.01 | -0.21 |
| memory_mv, first cell | 0.018 | 0.065 | 0.009 | 0.004 |
| memory_mv | 0.025 | 0.089 | 0.014 | 0.009 |
| decision_1mv_ps, first cell | 1855 | 2401 | 2472 | 1498 |
| decision_1mv_ps | 1327 | 1693 | 1747 | 1106 |
| both_low_ps, both cells | 0 | 0 | 0 | 0 |
| offset sigma over 30 samples (mV) | 1.26 | 1.41 | 1.27 | 1.24 |

The offset reads in steps of 0.2 mV on the bench's ramp. The shorter latch nfets raised the offset sigma from 1.07 to 1.22 mV on the schematic to 1.24 to 1.41 mV, which still holds comparator_offset (2 mV). The memory at ss_hot is under the 0.1 mV of comparator_memory, but it rose with the faster latch, and we found no change of the logic or wiring that lowered it.

The row comp_decision_1mv (`signoff sim signoff/core.toml comp_leaf --corner tt,ss_hot,ss_cold,ff_cold -j 2`, extracted comparator and kit buffers) holds the decision time at 1 mV under 6 ns, the input delay that the search logic's constraints allow q before it is sampled on the falling edge at 10 ns. `signoff run signoff/core.toml` gives SIGNOFF PASS with it, with 224 fF of extracted wiring in the cell (210 fF in the first cell).

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| comp_decision_1mv, first cell (ps) | 1896 | 2442 | 2525 | 1523 |
| comp_decision_1mv (ps) | 1363 | 1723 | 1765 | 1134 |

### Failures met while drawing
- The first cut placed each pair as A B B A in one row with every device drawn alike. It was clean in DRC and LVS, but the extracted comparator had -6.2 mV of offset (comp bench at tt), since dp, dn, on and op saw different wiring: 0.25 fF more from clk to op than to on alone was worth about 2 mV. The core was redrawn as the mirrored half described above.
- The mirrored core still gave +3.4 mV with the wiring capacitors removed. Magic had put dp's shared diffusion on the one-sided dummy of the p-side latch half and dn's elsewhere (15.66 against 15.08 um2 of junction), because the mirrored copy is extracted in the other order. Dummies at both ends of a half, or none, make the two sides extract alike, and the offset without wiring fell to the schematic's.
- The clock line over the pfet row first ran on to the pin at the right edge, above the output lines' run to the logic, where on (the upper line there) took 0.1 fF more than op. The pin moved to the lower clock line, and the upper one now spans the core alone, joined to the lower one at both ends on m4. The left joint was first drawn 0.9 um from filtered_n's riser and gave it 0.05 fF more clock than filtered_p, so the core moved 1.5 um right.
- The output lines to the logic were first drawn with op's run ending where it turns down, 4 um shorter than on's. Balanced, it brought the extracted offset to within 0.2 mV of the schematic's on a finer ramp.
- The first mirrored cut decided in 2.05 ns at tt and held 0.144 mV of memory at ss_hot. The latch nfets' dummies put 17.4 um2 of diffusion on dp and dn as Magic extracts it, and the line pairs at 1 um pitch coupled on to op by 9.6 fF and filtered_p to filtered_n by 6.0 fF. Without those dummies and with the gate, drain and output pairs at 2.0, 2.0 and 2.5 um, the figures are those of the first cell tabled above.
- Magic reported m1 minimum area on the unused gate contact of each single-finger logic device, which mos1 extends toward the ring, and nwell spacing between neighbouring pfet rings, which are now joined by one nwell per row.

## Drawn DAC

layout/dac.tcl draws aurtide_dac from the PDK's pfet generator and two kit standard cells (sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__tapvpwrvgnd_1), wired by hand in the manner of layout/core.tcl. The cell is 71.0 x 28.0 um, 1988 um2 (aurtide_dac.area_um2), with its origin at the lower left corner. From left to right it holds:
- the vbd and vdd spines on m3, with the six code lines running along the bottom on m2 just above the vss rail;
- the unit array, 9 columns by 7 rows of W 1, L 4 pfets at a pitch of 5.0 by 3.2 um, in one n-well inside its own tap ring, whose m1 side is tied up to the vdd rail;
- the six bit buses on m3, the dacp trunk, the column of switch pairs and the dacn trunk, in the same well;
- the code verticals on m3 and, beside each switch pair, its inverter with a tap cell, then the inverters' vss and vdd straps and the dacp and dacn pins.

Each unit row carries its own tracks on m2 below it: vdd on the top track and one track for each drain net of the row. A contact stripe runs down on m1 to its track. vbd reaches every active gate on one m2 line over each row, from the vbd spine. A bit's tracks join its bus at the right of the array, and the bus joins the bit's switch pair on m4.

| Pin | Layer | x, y (um) |
|---|---|---|
| code4, code3, code2, code1, code0, half | m2 | 0.3, at y 4.0, 3.4, 2.8, 2.2, 1.6, 1.0 |
| vbd | m3 | 0.6, 15.9 |
| dacp | m3 | 70.8, 6.0 |
| dacn | m3 | 70.8, 6.9 |
| vdd | m2, rail along the top edge | 35.5, 27.75 |
| vss | m1, rail along the bottom edge | 35.5, 0.25 |

### Matching
The active array is 5 rows by 7 columns, bottom row first (d is a dummy, h a half-unit device):

| Row | Units |
|---|---|
| 5 | 3 4 4 2 4 4 3 |
| 4 | 4 3 4 d 4 3 4 |
| 3 | 2 1 h 0 h 1 2 |
| 2 | 4 3 4 d 4 3 4 |
| 1 | 3 4 4 2 4 4 3 |

- Every bit is placed in pairs that are point-symmetric about the centre unit, which is bit 0, so every bit's centroid is the array's centre. Bit 4 fills the four outer active rows with four units each, bit 3 takes the corners and the second and sixth columns of rows 2 and 4, and bit 2 forms a cross through the centre.
- The two half-unit devices are a symmetric pair on either side of bit 0. hmid runs between them on the track that srch uses to the right of XUH_1.
- A ring of 28 dummy units surrounds the active array, and the two spare positions beside bit 0 hold dummies too. Each dummy has its gate tied to its source, and source and drain on vdd. LVS drops them as shorted, so the schematic lists none.
- Every row sits on the same pitch with the same track set below it, so each unit has the same neighbours in metal as in diffusion.
- The two switches of a bit are one two-finger device that shares the bit's source contact, with dacp on one side and dacn on the other. The gate contacts alternate, the dacp finger's at the bottom and the dacn finger's at the top.
- dacp and dacn leave on two parallel m4 lines along the bottom of the switch column. Extracted, they carry 8.77 and 8.38 fF.

No code line or inverter crosses the array or its well.

### Bit-4 step
benches/dac_leaf.sp drives the extracted DAC into two res_high_po loads of w 5.73 and l 30.2, the size of the balun's XRLP and XRLN in its schematic, with vbd from the bias block at 50 uA of ibias, en and span high and hold high as during the search. code4 rises through a kit buffer with the other bits and half low. The row dac_bit4_step holds the step between 103 and 192 mV:
- The specification's span of +-100 mV is 200 mV of output from code 0 to code 31, and bit 4 carries 16/31 of it, 103 mV. The balun and the buffer only lose signal, so 103 mV into the bare loads is a floor.
- The specification allows 12 mV after calibration. Half an LSB of search residue and 6 mV of comparator offset (3 sigma) fit in it with an LSB of 12 mV, so bit 4 stays below 16 LSB, 192 mV.

From `signoff run signoff/core.toml`:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Bit-4 step (mV) | 153.23 | 152.00 | 134.73 | 158.57 |
| Step over 16 (mV) | 9.58 | 9.50 | 8.42 | 9.91 |
| Unit VSG (V) | 1.538 | 1.451 | 1.595 | 1.593 |

The schematic gives the same 153.23 mV at tt (`--schematic`), since only capacitance is extracted. The extracted wiring is 391 fF, most of it on vbd (76 fF) and the bit buses. ss_cold is the lowest corner, as it is for the trim span (section "DAC trim span over corners").

### Checks
`signoff run signoff/core.toml` gives SIGNOFF PASS with the DAC added: zero DRC errors in the kit's KLayout deck and in Magic's rules, and an LVS match on all four cells. The whole run took under 2 minutes on 2 cores, of which 48 s were the faults.

| Fault | Patch to layout/dac.tcl | Caught by |
|---|---|---|
| dac_unit_open | the drain via of the bit-4 unit XU4_5 is left out | lvs: 25 nets in the layout against 24, one pfet drain unmatched |
| dac_msb_weight | the src4 bus is drawn in two pieces that do not meet, so the switches reach 8 of the 16 units | spec:dac_bit4_step, 67.60 to 79.33 mV at the four corners |

dac_msb_weight used to remove 8 units from the schematic and was caught by trim_span in the models configuration. Once the DAC is simulated from its extraction a schematic patch moves nothing, so the fault now patches the layout and is judged in the drawn configuration.

Three failures came up while drawing:
- Magic reported 60 met1.2 errors, at every dummy. The tie from a dummy's gate to its source started 0.04 um above the via pad on the source stripe and left a notch. The tie now covers the pad.
- The tap ring had no contacts on its m1 side, and Magic printed "Mcon height must be at least 0.17um". The kit's guard ring routine reads the box in the current units, and the layout scripts work in microns. nwell_ring in layout/helpers.tcl switches to internal units around the call.
- The vbd label was first placed on a via2 of the spine, and Magic moved it to the via layer. It now sits on the spine between two rows.

## Drawn top

layout/afe.tcl draws aurtide_afe, the whole front end, from the seven leaves' own GDS and the kit's standard cells. Each leaf is read back from build/layout, so the top holds it exactly as its own configuration checked it, and its pins are taken from its labels, so a leaf can move a pin without an edit here. `make gds` runs the leaf scripts first and layout/afe.tcl last, and `make abstract` reads the top back into Magic and writes build/lef/aurtide_afe.lef.

| Row of the floorplan | Cells, left to right |
|---|---|
| Top | the bias block over the input stage |
| Core | aurtide_aux, aurtide_rgc, aurtide_balun |
| Bottom | the en, span and hold kit cells, the DAC, the buffer, the comparator and the q buffer |

- iin enters at the left edge on m3, 2 um from the auxiliary amplifier's gate strap, and reaches M1's source on m4.
- rgc_g runs on m4 under the auxiliary amplifier's MIM cap, and rgc_out on m4 through the gap between the input stage and the balun.
- bp and bn leave the balun on m5 downwards over its loads, pass the DAC's right edge as a pair and reach the buffer on m4 and m3. outp and outn rise on m4 between the buffer and the comparator and leave at the bottom edge.
- The control lines (span_int, en_int, half) and ibias run on m4, one line a net, in a channel between the bottom and core rows and up the left edge to the bias block. The bias outputs leave the bias block's right edge on m5 risers and cross over it on their own m5 tracks to their loads. The order of risers and tracks is chosen so that no two lines cross.
- vdd comes up from an m5 bar along the bottom edge and vss down m5 straps, each strap landing on a leaf's rail only where no metal of the leaf lies above it. Rails across the gaps between leaves are drawn in the top.
- Pins: iin, half and nothing else at the left edge; en, span, ibias, the code bits, outp, outn, vdd and vss at the bottom; cmp_clk and q at the right. The LEF table in the datasheet is generated from the abstract.

`signoff run signoff/afe.toml` gives SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of the flat top against the whole hierarchy of schematics, the LEF check on the abstract, and top_zt_100mhz on the extracted top at every corner.

### Failures while drawing
- The first floorplan put the DAC and the buffer over the balun. bp, bn and the DAC's outputs then ran on m5 over the balun's 2 pF cap, whose m4 plate is rgc_out. bp gained 14 fF to rgc_out and bn 9.6 fF, and the bandwidth at tt fell to 802 MHz. With the bottom row under the balun it is 892 MHz at tt (ac bench, `signoff sim` on the extracted top).
- LVS reported a device "reaching its net only through the substrate". The vss bridge from the input stage to the balun had been left at the old x, so the auxiliary amplifier and the input stage met vss through the substrate alone. The same message came for the q buffer until its ground was tied to the comparator's rail.
- KLayout reported nsdm.1 and psdm.1 where buf_1 and inv_1 abut, so a tap cell stands between them.
- Magic's findlabel returns a 5 nm box, whose centre is off the grid, and getcell places a cell's lower left corner at the box. Pins are taken at the box's corner, and cells are placed by their origin.
- On the flat extraction the IP's devices are renumbered, so the benches can no longer probe M1's fingers, XMB or XMN0 by name. noise, cal and rate now read a copy of the device outside the IP, held at the device's own terminal voltages by controlled sources. The copy has no mismatch of its own sample, so rate_m1_ones and the sink margin are nominal figures. The psrr bench probed bp, bn, vbg, rgc_out and rgc_g, which a planted layout fault hides, since signoff then keeps only the top cell's labels. It now probes its pins alone, and vbg_filter_to_vss could be simulated again.

### Margins on the extracted top
The table gives each row's worst value over the corners and samples before this step (the schematic leaves with the core extracted, the released datasheet) and on the extracted top, from the first full `signoff run signoff/aurtide.toml` on it, with the drawn comparator before its speed-up. Binary rows (errors, both-low time) are 0 throughout and are left out.

| Row | Limit | Before | Extracted top | Corner | Margin kept |
|---|---|---|---|---|---|
| zt_100mhz | at least 60 dBOhm | 63.16 | 63.27 | ss_cold | 103% |
| bandwidth | at least 600 MHz | 811.3 | 703.7 | ss_cold | 49% |
| noise | at most 15 pA/rtHz | 9.81 | 9.86 | ss_cold | 99% |
| stability | at least 45 deg | 50.47 | 49.57 | tt | 84% |
| eye | at least 60 mV | 142.1 | 143.6 | ss_cold | 102% |
| power | at most 20 mW | 3.877 | 3.885 | tt | 100% |
| offset_after_cal | at most 12 mV | 6.56 | 5.62 | ff_cold, sample 4 | 117% |
| cal_time | at most 1000 ns | 545.3 | 545.3 | ss_hot | 100% |
| trim_span | at least 100 mV | 120.4 | 117.9 | ss_cold | 88% |
| comparator_offset | at most 2 mV sigma | 1.12 | 1.25 | tt | 86% |
| model_bandwidth | at most 10% | 1.57 | 1.49 | ss_cold | 101% |
| model_eye | at least 60 mV | 117.7 | 119.5 | ss_cold | 103% |
| comparator_decision | at most 2000 ps | 1591 | 2472 | ss_cold | missed |
| decision_threshold | within 1 mV | +0.10 | -1.07 | ss_hot | missed |
| psrr_1mhz | at most -20 dB | -20.19 | -19.87 | ss_cold | missed |
| psrr_10mhz | at most -20 dB | -21.82 | -21.18 | ss_cold | 65% |
| comparator_memory | at most 0.1 mV | 0.031 | 0.065 | ss_hot | 51% |
| trim_span_low | at least 50 mV | 63.7 | 62.1 | ss_cold | 88% |
| offset_after_cal_low | at most 12 mV | 3.93 | 4.85 | tt, sample 1 | 89% |
| rate_eye | at least 60 mV | 141.6 | 137.2 | ss_cold | 95% |
| noise_10pa | at most 10 pA/rtHz | 9.81 | 9.86 | ss_cold | 70% |
| bleed_margin | at least 0 V | 0.062 | 0.047 | ss_hot | 75% |

Where a row lost more than a quarter of its margin we looked for the parasitic:
- Bandwidth. bp and bn set the first pole, 1.9 kOhm each against their capacitance. On the extracted top bp carries 56 fF of wiring and bn 47 fF, where the schematic leaves had 15 fF of estimate on each: the balun's own 23 and 13 fF, the buffer's 14 fF each (6 fF of it to its own output), the DAC's 9 and 8 fF, and about 11 fF each of route. Removing all of bp's and bn's wiring from the extracted netlist gives 1155 MHz at tt, against 892 MHz. The first floorplan's coupling to rgc_out is gone. What remains is the leaves' own wiring and the distance from the balun's outputs, which sit under its cap, to any cell outside it. The bandwidth row (600 MHz) is met with 104 MHz to spare at ss_cold, and the 800 MHz stretch row, which gates nothing, is missed at ss_hot and ss_cold.
- Comparator decision and memory. The loss is the drawn comparator's own wiring on minimum-size logic (section "Drawn comparator"). The output logic was made three times minimum, which brings the decision to 1747 ps at ss_cold on the extracted cell. The memory rises to 0.089 mV at ss_hot with it.
- Decision threshold. The drawn comparator alone decides within 0.21 mV of zero at every corner, while the whole circuit on the extracted top reads -1.18 to -1.88 mV. The shift comes with the top's wiring at the comparator's inputs and is not yet traced. The row stands on the pending list.
- Supply rejection at 1 and 10 MHz. The drawn bias lines leave vbb's capacitance split between vdd and vss within 1% of the schematic's, so they do not explain the 0.3 to 0.6 dB. psrr_1mhz misses by 0.13 dB at ss_cold and stands on the pending list.
- noise_10pa and bleed_margin keep 70% and 75% of their margin.

### Run time
The flat extraction holds every finger and 1125 coupling capacitors, and the whole-circuit benches take about twice as long as on the schematic leaves (cal_low 49 s alone at tt, 95 s with six runs in parallel). `make check` in the working tree took 36 min 31 s on 8 cores (227 CPU min), and one timed `.ci/run` on a clean clone with an empty HOME took 40 min 1 s (279 CPU min), against the 30 minutes aimed at. That run ended SIGNOFF PASS for signoff/afe.toml and SIGNOFF FAIL for signoff/aurtide.toml, because of a psrr bench error mended after it, and did not reach signoff/core.toml. KLU on the long transient benches saves about a tenth, with the residues unchanged to 0.1 uV. The samples of cal and cal_low (40 runs each) take most of the time, and we have not yet shortened their runs.

A later timed `.ci/run` on a clean clone, with the psrr bench mended and the circuit unchanged, took 12 min 35 s of wall clock on 8 cores of another, faster host (CPU time not taken), and on the final commit of the datasheet step 11 min 44 s, followed by `make sim` in 60 s. It ended SIGNOFF PASS for signoff/afe.toml and signoff/core.toml, and SIGNOFF OPEN for signoff/aurtide.toml with only psrr_100mhz, psrr_1mhz and decision_threshold failing, every fault caught. The benches are the same, so the difference from 40 min lies in the host; the time on the slower host stays over the 30 minutes aimed at.

## Review runs

Records of the runs that the review table names. The three drawn cells are simulated from their extraction (capacitance only), and the other blocks from their schematics.

Calibration with en rising at the reset release, without mismatch (`signoff sim signoff/aurtide.toml cal --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4`):

| Corner | Before (mV) | After (mV) | Code | vbg (V) | bp (V) | bn (V) | XMCG VSD (V) |
|---|---|---|---|---|---|---|---|
| tt | +10.6 | +5.26 | 15 | 0.095 | 0.406 | 0.400 | 0.678 |
| ss_hot | +10.6 | +6.57 | 15 | 0.097 | 0.484 | 0.477 | 0.504 |
| ss_cold | +12.7 | +0.63 | 14 | 0.076 | 0.208 | 0.207 | 0.886 |
| ff_cold | +4.6 | -0.60 | 15 | 0.103 | 0.435 | 0.436 | 0.695 |

Every run takes 28 cycles, done comes 545 ns after the reset release, and no code is near 00000 or 11111. vbg is made by a resistor branch and not by a transistor sink, so its low value at ss_cold (76 mV) costs no saturation margin. The common-gate pfet keeps at least 0.50 V from source to drain (ss_hot), against a saturation voltage near 0.14 V. The extracted balun holds XMCG and XMCS finger by finger, so the cal bench cannot probe their currents. From an operating point of the schematic (ac bench folders), I_CG is 175, 186, 92 and 222 uA at tt, ss_hot, ss_cold and ff_cold, and I_CS/I_CG is 0.97, 0.98, 0.92 and 0.99.

With en rising 200 ns after the reset release at tt (`--at en_delay=200n`), the search waits for en, done comes 745 ns after the release, and the code (15) and residue (+5.26 mV) are those of the run without the delay.

Largest input-referred noise contributions at tt and ss_hot, averaged over 10 to 600 MHz (noise bench): the totals are 8.15 and 8.78 pA/rtHz. RD and RS lead with 3.0 to 3.1 pA/rtHz each. The extracted balun's devices are renumbered (x72, x28 and the like, 1.3 to 1.6 pA/rtHz each), so the balun's share is no longer named device by device, and the cascode bias XMPC gives 1.5 to 1.6. On the schematic at tt, before extraction, XMCS gave 3.56, XRLP 2.21, XRLN 1.89 and XMCG 1.80 pA/rtHz.

### Decision threshold in the whole circuit
Saved nodes of the tt run above show the last decision, taken with the outputs at +2.87 mV, coming out low, although the comparator alone flips at -0.5 mV. The outputs take a differential kick of -6 to -8 mV within 0.5 ns of every rising comparator clock, the same sign whatever the input, so the effective threshold in the whole circuit sits near +3 mV. The residue then ends near +5 mV in place of within LSB/2, which the 12 mV row still covers (worst 8.24 mV over 40 samples). To find its source we drove the buffer and comparator from ideal sources through 1.9 kOhm and 60 fF a side, with the comp bench's ramp on bp - bn (a scratch bench, not committed). The threshold was -0.7 mV, so the buffer and comparator are symmetric. With 30 fF more on the bn side it moved to +0.1 mV, and with 2.3 kOhm in place of 1.9 kOhm on the bn side to -4.1 mV. The threshold therefore follows the resistance of the two sources, which the common-mode kick crosses. In the circuit bp is RL with the common-gate drain (1.86 kOhm), while bn is RL in parallel with XMCS's output resistance of about 21 kOhm (1.70 kOhm), and that 9% difference has the sign and roughly the size of the +3 mV seen. A schematic trial with XRLN at L 33.0 in place of 30.2 ended calibration without mismatch at +1.3 mV at tt and +4.3 mV at ss_hot, with every decision right, but no decision fell near the threshold to measure its shift. Lengthening XRLN needs a separate load array in the drawn balun and a new sampled run, so it is open and listed in signoff/pending.

## CI time

One timed run of `.ci/run` on a clean clone, with an empty HOME, on 8 cores took 3 min 2 s wall clock (19 min of CPU). pytest took 5 s, the GDS build a few seconds, `signoff run signoff/aurtide.toml` 130 s for its spec rows and 35 s for the dac_msb_weight fault, and `signoff run signoff/core.toml` under 15 s, fault included. Both verdicts were as expected: SIGNOFF OPEN for aurtide with only pending items failing, and SIGNOFF PASS for the core. The lock check is not applicable in a clone with nothing beside it. No run on 2 cores has been timed yet.

With the model, the logic bench, the flow and the threshold bench added, one timed run of `.ci/run` on a clean clone, with an empty HOME, on 8 cores took 10 min 35 s wall clock (58 min of CPU). `signoff run signoff/aurtide.toml` took 458 s for its 28 spec rows and 147 s for its three faults, and `signoff run signoff/core.toml` under 20 s, fault included. Both ended in SIGNOFF PASS with nothing pending. `make datasheet` in the same clone ran `signoff run signoff/aurtide.toml` once more, because the rule that regenerates benches/prbs7.inc made that file newer than the report, and got the same figures and verdict. The datasheet's inputs now leave the generated stimulus out. A second run of `.ci/run` on a clean clone, after the datasheet landed, took 9 min 49 s on 8 cores, ended in SIGNOFF PASS for both configurations with nothing pending, and wrote the same values.csv, figure for figure. No run on 2 cores has been timed.

With the supply-rejection circuit and the psrr, runs, cal_low, rate and wake benches added (42 spec rows and four faults in signoff/aurtide.toml), one timed run of `.ci/run` on a clean clone, with an empty HOME, on 8 cores took 10 min 31 s wall clock (64 min of CPU). pytest ran 232 tests in 12 s, `signoff run signoff/aurtide.toml` took 480 s for its spec rows and 122 s for its faults and ended in SIGNOFF OPEN with only psrr_1mhz and psrr_100mhz failing, both on the pending list, and `signoff run signoff/core.toml` ended in SIGNOFF PASS. `make sim` in the same clone took 44 s. No run on 2 cores has been timed; at the 64 CPU minutes measured it would take about 35 minutes.

## Crossings

We ran each block's shortest bench once at six crossings with `make crossings`: ss at 1.71 V and 0 C, ff at 1.71 V and 100 C, sf and fs at 1.8 V and 27 C, ss with res and cap low, and ff with res and cap high (both at 1.8 V and 27 C). The benches are ac, noise, loop, dac, comp, cal and powerdown, without mismatch, with the drawn cells extracted. The whole grid took 50 s on 6 cores. The chain bench was not run, since the whole circuit takes up to 180 s a run. The table is doc/crossings.md, generated from the runs.

Every row is met at every crossing. The closest are the transimpedance at ss_rc_low (65.26 dBOhm), the bandwidth at ss_1v71_0c (884.5 MHz), the phase margin at sf (59.7 deg), the trim span at ff_1v71_100c (109.2 mV) and the noise at ff_1v71_100c (9.39 pA/rtHz, under the 10 pA/rtHz stretch). Two earlier grids found faults that are now mended: the trim span missed at ss_1v71_0c (97.15 mV) with the first DAC reference, and fs ended calibration at code 30 with the first balun (I_CS/I_CG 0.72). The half-unit step is covered in its own note above.

The first cal run at ff_1v71_100c failed because its residue was 31 uV, which signoff took for a figure missing its unit prefix under a lone max. The crossings row holds the signed residue between -12 and 12 mV, which is the same bar.

## Behavioural model

model/aurtide_tia.va models the front end from the photodiode current to the buffer outputs. It is compiled by OpenVAF (`make model`) and loaded into every simulation through `[spice] osdi`. With i the current into iin and s and h the smooth logic levels of span and half, the differential output is

    v(outp) - v(outn) = vos + g_span trim + zt H(s) (i - ihold)
    H(s) = 1 / (1 + s/(q w0) + (s/w0)^2),  w0 = 2 pi f0
    trim = step_bit4 (code4 - 1) + step_bit3 code3 + ... + step_bit0 code0 + step_half (1 - half)
    g_span = span_low_ratio + (1 - span_low_ratio) s

so vos is the output at the reset code (10000, half high) with ihold flowing in, which is 50 uA held plus the photodiode resistor's share. Each logic pin is thresholded at vdd/2 with a tanh 20 mV wide. The input sits at vin through 1 Ohm, so the photodiode model adds no pole of its own, and the input-referred white noise current is placed at the input, where it is sensed like the signal. The output common mode is vcm. The model has no delay element, since OpenVAF is continuous-time only.

### The model bench
The model bench (`python3 tools/model_fit.py`, a command bench) runs the whole front end through signoff's header and netlist, with the drawn cells extracted. One deck takes ten operating points for the trim (the reset code, 00000, each lower bit set on the reset code, the half unit on dacp, and 00000 and 11111 at both spans), then the ac bench's AC sweep and a .noise sweep. The fit takes:
- zt, f0 and q from the AC response from 10 MHz to 6 dB below the 10 MHz value. The pair is solved by least squares on 1/H, which is linear in its coefficients, together with the delay that fits best (searched in 1 ps steps). The model keeps the pair and drops the delay.
- in as the white level that gives the transistors' 10 to 600 MHz average, less the photodiode resistor's 4kT/R, which the model's own bench adds back.
- the steps, span_low_ratio, vos, vin, ihold and vcm from the operating points.

The model then runs in its own deck with the same photodiode, loads and sweeps. The bench prints the model's bandwidth and its error against the transistors' (`bw_error_pct`), and the vertical eye of a PRBS-15 of 0 and 100 uA at 1 Gb/s with 100 ps edges, noiseless, sampled over one whole period after a 64-bit lead-in (`eye_mv`). The trim code of that run is the one the search would reach from the fitted steps with an ideal comparator (`trim_code`, with the residue after the half unit in `residue_mv`). A simulation that fails, a record that is missing or garbled, or a best eye phase at the edge of its window makes the bench exit non-zero.

Fitted parameters from `signoff sim signoff/aurtide.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2`, with the input stage and the balun extracted (capacitance only) and the other blocks as schematics:

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| zt_ohm | 2230.4 | 2699.1 | 1557.1 | 1856.7 |
| f0_mhz | 973.1 | 693.2 | 901.1 | 1253.8 |
| q | 0.805 | 0.885 | 0.758 | 0.738 |
| delay_ps (fitted, not in the model) | 133 | 155 | 118 | 107 |
| in_pa | 8.37 | 9.08 | 8.94 | 8.89 |
| vin_v | 0.710 | 0.679 | 0.728 | 0.702 |
| ihold_ua | 158.98 | 153.12 | 148.19 | 168.84 |
| vcm_v | 1.215 | 1.241 | 1.159 | 1.190 |
| vos_mv | +10.14 | +10.68 | +12.47 | +4.45 |
| step_bit4_mv | 127.65 | 127.82 | 121.38 | 124.79 |
| step_bit3_mv | 63.68 | 63.66 | 60.69 | 62.22 |
| step_bit2_mv | 31.86 | 31.87 | 30.37 | 31.13 |
| step_bit1_mv | 15.93 | 15.94 | 15.18 | 15.57 |
| step_bit0_mv | 7.97 | 7.98 | 7.62 | 7.79 |
| step_half_mv | 3.88 | 3.87 | 3.72 | 3.80 |
| span_low_ratio | 0.513 | 0.514 | 0.529 | 0.513 |

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bw_mhz, transistors | 1087.9 | 822.9 | 963.0 | 1305.7 |
| model_bw_mhz | 1088.4 | 826.8 | 959.8 | 1304.1 |
| bw_error_pct (limit 10) | 0.04 | 0.47 | 0.34 | 0.12 |
| eye_mv, PRBS-15 on the model (limit 60) | 223.0 | 264.2 | 155.6 | 185.7 |
| in_avg_pa, transistors, 10 to 600 MHz | 8.47 | 9.19 | 9.02 | 8.98 |
| model_in_avg_pa | 8.47 | 9.19 | 9.02 | 8.98 |
| trim_code | 14 | 14 | 14 | 15 |
| residue_mv | -2.16 | -1.80 | +1.04 | +0.17 |

Every pair is complex (q above 0.5), so f1 and f2 are not printed. The rms relative error of the fit is 3.2 to 3.3% over its band. The model's eye at ss_cold (155.6 mV) lies within 2% of the chain bench's PRBS-7 eye on the transistors there (153.2 mV). The trim codes differ from the whole circuit's (15 at tt and ss_hot) because the model's search has an ideal comparator, while the circuit's threshold sits near +3 mV (see the review runs).

### Model bandwidth 12% low with a plain pole-pair fit (tt)
The first fit solved the pole pair alone over the same band and gave f0 712 MHz and q 1.14, with a model bandwidth of 953 MHz against 1088 MHz (-12.4%). The transistors' phase at 1 GHz is -139 deg, well past what a pair with that magnitude gives, since the followers, the balun and the input add poles of their own above the band. The pair bent to match that phase and lost the magnitude. Fitting the pair with a delay, which the model then drops, gave 133 ps and a bandwidth error of 0.04% at tt (and at most 0.47% over the corners). A fit of the magnitude alone also matched the bandwidth, but the delay fit keeps the phase of the pair itself.

### PRBS-15 transient of the model took 151 s (tt)
The first model deck fed the PRBS-15 from a PWL current source with 33,000 points, and the transient took 151 s, 98 s of it in device loading, against 6 s of loading for the same time steps without it. ngspice's PWL source looks up its segment in the point list at every time step. The stimulus now comes from an XSPICE filesource, which keeps its place in the record, and the model deck takes 13 s. The whole bench takes 19 s at tt.

### Noise average of the noise bench stops at 562 MHz
`noise ... dec 20 1e7 6e8` has its last point at 562 MHz, because a decade sweep ends on its last point below the stop frequency. The noise bench therefore integrates 10 to 562 MHz and divides by the square root of 590 MHz: 8.15 pA/rtHz at tt, against 8.47 pA/rtHz from a linear sweep that ends at 600 MHz in the model bench. The input noise rises with frequency, so the missing band weighs more than its width. The model bench takes the 600 MHz figure. The noise bench now sweeps linearly in 591 points of 1 MHz, from 10 to 600 MHz, and gives 8.47 pA/rtHz at tt (`signoff sim signoff/aurtide.toml noise --corner tt`, extracted core). Its rows were met with either figure (9.19 pA/rtHz at ss_hot in the model bench, against 10 for the stretch row).

### Kit cells in a command bench
The first model run stopped with an unknown subcircuit, sky130_fd_sc_hd__buf_2. A command bench's netlist holds the cells named in `cell` and the kit cells that their schematics use, but not those of aurtide_afe, which the bench includes itself. The afe's boundary buffers are now listed in `cell` too.

### Planted fault rgc_load_short
tests/faults/rgc_load_short.patch draws RD at 6.7 um in place of 26.7 um, a quarter of its length, as if the leading digit were dropped, and `make gds` rebuilds the layout. With RD at a quarter of its value, an operating point at tt puts rgc_out at 1.35 V, and the balun's currents rise with it until bp and bn reach 1.26 and 1.61 V, far above their 0.40 to 0.75 V window. The followers' outputs then sit at the rail (1.79 and 1.80 V at tt, a common mode of 1.70 to 1.87 V over the corners). The fitted transimpedance falls to 40 to 103 Ohm and the model's eye to 3.95 to 10.25 mV at the four corners, so model_eye fails at every corner. `signoff run signoff/aurtide.toml --only faults -j 2` reported both faults caught: rgc_load_short by spec:model_eye (3.95 mV at tt) and dac_msb_weight by spec:trim_span (87.4 mV at ss_cold). That run took 33 min on 2 cores, because with `--only faults` the clean copy runs the whole spec check once, which a full run already holds. The model bench itself took 17.6, 20.0, 19.5 and 26.1 s at tt, ss_hot, ss_cold and ff_cold in that clean run, with another bench running beside it.

## Fresh clone

### make sim stopped on a fresh clone
On a fresh clone `make sim` stopped with "there is no file build/layout/aurtide_rgc.gds". The drawn cells are simulated from their extraction, and the sim target depended only on the RTL. It now builds the GDS, the RTL and the model first, runs the chain bench at tt, and writes the eye and the calibration trace to build/sim (tools/plots.py). On a fresh clone with an empty HOME, with the comparator's kickback filter in place, it printed 217.41 mV of eye, 0 bit errors and 3.618 mW, in 53 s.

## Search logic

The search logic (rtl/aurtide_cal.sv) is checked in Icarus by two testbenches in benches/logic, and taken through the stock OpenROAD flow on sky130hd by flow/run.py. Both are command benches, `logic` and `flow`, whose rows sit at tt because no corner of the analog kit bears on them.

The self-checking testbench drives the logic from a behavioural front end. Its differential output is the reset-code offset plus (code - 16) LSB, with half a step more once the half unit is steered, and the comparator latches (output above zero) 3 ns after the rising cmp_clk. The DAC settles 4 ns after a code change. The step (7.97 mV) and the reset-code offset (+10.14 mV) are the model bench's fit at tt on the extracted core (step_bit0_mv and vos_mv), kept as parameters in benches/logic/aurtide_frontend_fit.sv. The half unit is taken as exactly half a step, where the fit gives 0.487 of one. The testbench checks:

- 401 reset-code offsets from -170 to +190 mV in 0.9 mV steps, past the span that the codes can null on both sides, and 7 offsets that put the comparator exactly at zero. The final code must leave the smallest residue that any code allows with the half unit steered.
- done on the 28th rising clk edge after the release, exactly five cmp_clk pulses before it, each a full high phase of clk, and none in the 8 cycles after it, with the code held.
- en falling after done and at 7 points of a search (settling wait, trial and compare cycles), and a low pulse on rst_n at the same points. The outputs must return to code 10000, half high and done low at once, and a fresh search must follow for a new offset.
- en rising 10 cycles after the reset release, with nothing happening before it.

The reset test starts every input unknown, resets one copy of the logic through rst_n and another through en, and fails on any X or Z on trim, half, done or cmp_clk from the second rising clk edge on, through a whole search. The comparator model powers up unknown, so q is X until its first decision.

| Run | Figure | Value |
|---|---|---|
| `signoff sim signoff/aurtide.toml logic --corner tt` | failures | 0 of 8800 checks (8608 self-checking, 192 reset) |
| `signoff sim signoff/aurtide.toml flow --corner tt` | setup_slack_slow_ns, hold_slack_slow_ns | 2.0795, 0.5780 |
| | setup_slack_fast_ns, hold_slack_fast_ns | 3.4038, 0.1075 |
| | clock gate setup and hold slack, slow | 8.7642, 0.7293 ns |
| | clock gate setup and hold slack, fast | 9.5200, 0.1710 ns |
| | route_violations | 0 |
| | cells | 52 after synthesis, 71 routed without taps and fill (290 with them), 915 um2 |

The logic bench takes about 0.6 s. The flow took 104 to 117 s on 2 cores from RTL to the timed, routed block, under the 300 s cap.

The planted fault search_sense (tests/faults/search_sense.patch) clears the trial bit on q = 0. `signoff run signoff/aurtide.toml --only faults -j 2`, with the drawn core built, caught it through logic_bench with 425 failed checks, every final residue of the self-checking testbench wrong, and caught dac_msb_weight through trim_span (87.43 mV at ss_cold). Its clean run of every spec row, which the fault check makes for comparison, met the logic and flow rows with the figures above (flow 110 s) and failed only the model rows that are still pending. The whole command took 33 min on 2 cores, most of it in that clean run.

The flow times the routed block in one OpenSTA session a corner, with the slow (ss_100C_1v60) or fast (ff_n40C_1v95) Liberty alone, the committed SDC and a 5% derate early and late. Both corners use the single parasitic extraction that the flow's RCX rules give, so the RC corner does not move with the Liberty corner. The worst setup path is q, whose input delay of 6 ns after the rising cmp_clk stands for the comparator's decision and buffer against the falling clk that samples it. The worst hold path at the fast corner is the second stage of the reset synchroniser. check_setup lists cmp_clk as an unconstrained endpoint, since the port carries a clock and has no data check of its own.

### The comparator clock gate was left untimed
The first flow runs reported no check at the AND gate that makes cmp_clk. With gated-clock checks enabled, `report_checks -to` on the gate's enable pin gave only an unconstrained path from gate_en. OpenSTA infers a gating check only where the gated clock reaches a register clock pin further on, and cmp_clk leaves the block by a port to the comparator. We found this in the timer's gated-clock inference, whose condition is a downstream clock pin on the gate's clock input. The SDC now finds the gate from gate_en's load, since synthesis names it, and puts data checks at the gate: the enable must settle before the rising clk at the gate's clock pin and hold past its fall. Data checks are zero-cycle by default, and the first trial timed the setup against the rising edge 10 ns before the enable's launch (-11.07 ns at slow). A multicycle pair moves setup to the next rising edge and holds the hold check on the falling edge that launches the enable. The gate then gives 8.76 and 0.73 ns of setup and hold slack at slow, and 9.52 and 0.17 ns at fast (flow bench above). The generated clock on the gate's output is -combinational and is the master of the one on the port, so neither takes gate_en's register into its latency.

### Slack read as zero
The first slack script printed 0.0000 for every slack. OpenSTA's worst_slack_cmd returns seconds, which the format turned into zero. The script now converts through sta::format_time, and the reader refuses a log without exactly one value for each slack, or with the 1e30 that the timer gives where no path exists.

### Reset at time zero in Icarus
The first self-checking run failed one gating check at 10 ns, with cmp_clk rising from X. The testbench dropped rst_n at time zero, which Icarus did not take as a falling edge, so the synchroniser was only cleared at the first rising clk edge, when the AND gate already saw an unknown enable. The testbench now starts with rst_n high and drops it at 1 ns. This is the same trap that the co-simulation avoids by holding rst_n low across two rising edges. In the reset test, `$isunknown` on a concatenation of unpacked-array elements selected by a task argument reported X for outputs that displayed as known. The task now copies the outputs into a packed vector first.

## Comparator and decision threshold

### Comparator latch passing through its forbidden state
With 1 mV held at the inputs and the search's 50 MHz clock, set_n and reset_n were both low for 1736, 2768, 2813 and 1322 ps at tt, ss_hot, ss_cold and ff_cold, and q settled 3319, 4097, 4912 and 2533 ps after the rising clock (the comp bench below, run by hand on the landed cell). Saved nodes at tt showed dp and dn reaching 0.1 V within 1 ns while on and op fell together to 0.63 V, below the output inverters' threshold, before they parted at an e-folding time near 0.4 ns. Two things held the latch back. The input pair at L 4 sits in triode once dp and dn have fallen, with about 2.5 kOhm that degenerates XM3 and XM4, and it lets through little current. The W 4, L 0.5 pfets conduct only far below vdd, so nothing held the common mode up while the latch regenerated. At the comp bench's former 200 MHz clock (2.4 ns high) a decision near threshold was therefore set by the precharge race.

Trials on a scratch deck with the comparator alone, time from the rising clock to q at 1 mV:

| Change from the landed cell | tt (ps) | ss_hot (ps) | ss_cold (ps) | ff_cold (ps) | Sigma at tt (mV) |
|---|---|---|---|---|---|
| none | 3240 | | | | 1.70 |
| latch pfets W 8, L 0.15 | 1700 | 2200 | 2180 | 1340 | 1.56 |
| latch pfets W 16, L 0.15 | 1760 | | | | |
| latch pfets W 32, L 0.15 | 1980 | | | | |
| pfets W 8, L 0.15, input pair W 16, L 4 | | 2100 | 2100 | | |
| pfets W 8, L 0.15, input pair W 16, L 2 | | 1340 | 1380 | | 1.43 |
| pfets W 8, L 0.15, input pair W 24, L 2 | | 1400 | 1440 | | |
| pfets W 8, L 0.15, input pair W 32, L 1 | | 1060 | 1120 | | |

The sigma column uses the 30 seeds of the comparator_offset row on the new ramp below. Short, wide pfets hold on and op near vdd less a pfet threshold while the latch parts, so neither output inverter switches early, and wider ones only add capacitance. The pair at W 16, L 2 keeps its 32 um2, so its own mismatch is unchanged, and carries four times the current with a quarter of the triode resistance. The sigma also came out lower, 1.43 against 1.56 mV. We kept L 2 rather than L 1 to keep the comparator's gate charge, and so its kick, where it was. With these sizes the losing output inverter still rose to 0.52 V at ss_cold, so the first inverters now have a pfet of W 0.42, which lowers their threshold and holds that glitch to 0.09 V at a cost of about 0.1 ns.

The comp bench now holds -1, +1, +1, -1 and -1 mV for five 50 MHz cycles and prints decision_1mv_ps (the slower of the rise in the second cycle and the fall in the fourth) and both_low_ps. Its offset ramp runs at 100 MHz with 5 ns high, from -15 to +15 mV at 0.2 mV a decision, so that every decision is made by the latch. On this ramp the landed cell gives +0.10, +0.10, -0.10 and +0.10 mV without mismatch, so the former -0.5 to +2.1 mV came from the precharge race and not from the circuit. With the new cell (`signoff sim signoff/aurtide.toml comp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`, schematic):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| decision_1mv_ps | 1159 | 1574 | 1623 | 894 |
| both_low_ps | 0 | 0 | 0 | 0 |
| offset_mv, no mismatch | +0.10 | +0.10 | +0.10 | +0.10 |

The offset sigma is 1.40 mV over 30 samples at tt (`--corner tt --samples 30`). A run takes about 8 s. Where mismatch exceeds 1 mV, q does not follow the held input, so the bench leaves out decision_1mv_ps in that sample, and the two measures that then fail are listed in the bench's may_fail.

The clock edge still lifts dp and dn to 2.67 V and on and op to 1.97 V at tt within 0.1 ns (scratch deck). Without XM9 and XM10 dp rose further, to 3.25 V, so the kick does not come through the precharge devices. It is most likely the drain's share of the input pair's channel charge, drawn from dp and dn as the tail falls.

### Decision threshold of the whole circuit at +5 to +7 mV
The threshold bench runs the whole front end with the trim code fixed, half high and cmp_clk at 50 MHz (10 ns high), ramps the photocurrent, and prints the differential output just before the clock edge whose decision flips q (threshold_mv), the output's change between the last two decisions (step_mv), the code and the photocurrent at the flip. With the landed comparator it gave +7.02 mV at tt and +7.11 mV at ff_cold, and with the regenerating latch of the note above +5.58, +6.71 and +5.85 mV at tt, ss_hot and ff_cold (`--at centre_mv=3.5`, `5.5` and `7`; the other corners fell outside those ramps). The search therefore ended near +5 mV at tt and ss_hot, as the notes above found.

The photocurrent turned out to be a weak handle. With half high the common-source gate follows its replica through XMH, so at DC the differential output moves by only 0.099 mV/uA at tt and 0.069 mV/uA at ff_cold (a DC sweep of 0 to 200 uA, linear except above 140 uA at ss_hot), against an LSB of 8 mV. A ramp adds b*dI/dt once the replica has caught up, where b is the imaginary part of the differential transimpedance at low frequency over omega (6.6e-5 V s/A at tt, 1.7e-4 at ss_hot, where the output needs some 300 ns to settle onto the ramp). The bench therefore takes a and b from one ac point at 1 kHz, picks the code whose predicted crossing lies at the lowest photocurrent of 30 uA or more, and ramps at 0.1 uA/ns for 1.1 us from the photocurrent that puts that crossing at 500 ns. The flip then lies between 40 and 131 uA, and the output moves 0.11 to 0.22 mV a decision. A run takes about 47 s. With a largest step of 200 ps the same run gave +0.95 mV in place of +0.29 mV, and 50 ps gave the same decision as 100 ps, which the bench uses.

Saved nodes at tt (code 14, 90 uA held) showed why. Within 0.1 ns of the rising clock, outp and outn fall together by 125 mV, while outp - outn falls by 3.0 mV on average over the first 0.4 ns (5.8 mV at its lowest) and bp - bn by 12.6 mV. That is the window in which the input pair integrates. An ac run with equal currents into outp and outn gave a differential response of 0.6% of the common-mode response at 100 MHz and 13% at 1 GHz. With current into one node at a time, 1 mA into bp moved bn by 248 mV at 1 GHz, while 1 mA into bn moved bp by only 32 mV. bp drives bn through the common-gate device, whose drain couples to in, and through XCC and XMCS, while nothing carries bn back to bp. The unequal load resistances (1.86 against 1.70 kOhm) play a smaller part. On the schematic, XRLN at L 33.0 lowered the conversion at 1 GHz only from 13 to 11% and the averaged kick from -2.4 to -1.8 mV, so longer loads could not bring the threshold within 1 mV, and the drawn balun was left as it is.

The kick was taken off the outputs instead. A resistor in series with each comparator input and a MIM cap from the gate to vss supply the pair's charge locally, and the resistor spreads what is drawn from outp and outn over nanoseconds, where the conversion is small. Trials, with the kick averaged over the first 0.4 ns at the comparator's gates (tt, code 14, 90 uA), the threshold bench at each corner and the ac bench's bandwidth:

| Filter | Kick (mV) | Threshold tt, ss_hot, ss_cold, ff_cold (mV) | Bandwidth ss_hot, ff_cold (MHz) | Decision ss_cold (ps) |
|---|---|---|---|---|
| none | -3.00 | +5.58, +6.71, below +3, +5.85 | 822.8, 1305.7 | 1623 |
| 1 kOhm | -0.96 | | | |
| 2 kOhm | -0.29 | | | |
| 1 kOhm, 100 fF | -0.25 | | | 1722 |
| 1 kOhm, 200 fF | -0.08 | | | 1697 |
| 2 kOhm, 100 fF | +0.06 | +0.29, +0.19, +0.29, +0.44 | | 1768 |
| 2 kOhm, 200 fF | | +0.13, +0.09, +0.29, +0.19 | 760.7, 1127.5 | 1712 |
| 4.8 kOhm, 200 fF | | | 798.6, 1246.8 | 1710 |
| 9.5 kOhm, 210 fF | | +0.29, +0.51, +0.07, +0.06 | 813.5, 1295.3 | 1707 |

The filter loads outp and outn with its resistor above a few hundred MHz, so at 2 kOhm the bandwidth at ss_hot fell below the 800 MHz stretch goal. The landed cell takes 9.5 kOhm (res_high_po W 1.41, L 40) and 210 fF (10 x 10 um), a time constant near 2.5 ns, which settles within the search's 20 ns from a code change to its decision. The filter's kT/C adds an estimated 0.12 mV rms to each comparator input. It is not simulated, since devices are silent in transient.

The filter holds the latch's own differential kick after a decision, which then decays with 2.5 ns. On the comp bench's 100 MHz ramp, with 5 ns low, the offset without mismatch moved to +1.50, +2.50, +1.10 and +1.10 mV at tt, ss_hot, ss_cold and ff_cold, and ss_hot missed comparator_offset_nominal. The ramp now runs at the search's 50 MHz, from -10 to +10 mV at 0.2 mV a decision, and a run still takes about 8 s.

Figures after, all without mismatch unless stated, schematic comparator with the drawn cells extracted (`signoff sim signoff/aurtide.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold -j 2`):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| threshold_mv | +0.29 | +0.51 | +0.07 | +0.06 |
| step_mv | 0.17 | 0.12 | 0.22 | 0.13 |
| decision_1mv_ps | 1248 | 1610 | 1707 | 1001 |
| both_low_ps | 0 | 0 | 0 | 0 |
| comp offset_mv | +0.30 | +0.50 | +0.10 | +0.10 |
| Offset after calibration (mV, signed) | -3.09 | -1.80 | +0.63 | -0.60 |
| Final code | 14 | 14 | 14 | 15 |
| Transimpedance at 100 MHz (dBOhm) | 66.93 | 68.61 | 63.80 | 65.32 |
| Bandwidth (MHz) | 1076.8 | 813.5 | 937.4 | 1295.3 |

The offset sigma is 1.14 mV over 30 samples at tt (`comp --corner tt --samples 30`). Noise is 8.16 and 8.79 pA/rtHz at tt and ss_hot, and the trim span 123.5 and 117.6 mV at tt and ss_cold, as before. The calibration residue without mismatch now lies within half an LSB at every corner. Over the 40 sampled calibration runs (`signoff sim signoff/aurtide.toml cal --corner tt,ss_hot,ss_cold,ff_cold -j 2`) the offset after calibration is at most 7.91 mV (tt, sample 3), against 8.24 mV before, with final codes from 9 to 21 and the offset before calibration at most 48.0 mV.

The chain bench at tt (`signoff sim signoff/aurtide.toml chain --corner tt`) gives an eye of 217.4 mV, 0 bit errors and 3.62 mW. The powerdown rows hold at every corner (iin at most 37.3 mV above vdd, idle current at most 51.0 uA), and `signoff run signoff/core.toml` still gives SIGNOFF PASS, since the drawn balun is unchanged. The comparator rows and the threshold rows passed together in one `signoff run` of a scratch configuration that holds only them, and the comp bench meets its rows at the six crossings (decision at most 1676 ps at ss_1v71_0c, offset +0.10 to +0.30 mV). The chain bench was not run at the other corners.

`make crossings` was run again with the new comparator (doc/crossings.md). Every row is met at the six crossings. The calibration residue without mismatch lies between -4.57 mV (ss_1v71_0c, code 13) and +0.39 mV, where it reached +6.46 mV (ff_rc_high) before. The bandwidth at the crossings fell by 7 to 20 MHz, with 864.1 MHz the lowest (ss_1v71_0c). The threshold bench is not part of the crossings.

## Supply rejection

The psrr bench puts 1 V of ac on vdd with the photodiode cathode on its own clean source, holds 50 uA, sets the half unit as in data mode and prints the differential output in dB per volt at the reset code and at code 01000, keeping the worse. The released circuit gave +4.4 dB at 100 MHz at tt and +5.9 dB at ss_hot on the extracted core. At 100 MHz and tt bn moved 2.7 V per volt, bp 0.75, rgc_out 0.23, iin 0.14 and vbg 0.04.

The fix refers every bias of the signal path to vdd:

- vbg comes from a replica of RD's drop and the common-gate VSG (XRDR, XMPR) hung from vdd and carried by a sink (XMSK) copied from the ibias diode, and is filtered to vdd by 910 kOhm and 1.8 pF (100 kHz), so both balun devices keep their VSG. XMFH bypasses the filter during reset and search.
- A bleed (XMB) supplies 130 to 170 uA of M1's current from a supply-referred source, so RD's drop leaves 0.29 to 0.47 V for vbg and 0.16 to 0.35 V of margin for the sink over the CI corners.
- M2's load is a pfet source from vbp in place of RB, so M2's current, and with it iin, no longer follows vdd.
- A cascode (XMCC) holds the common-source device's VSD, and its gate bias vcas is held to vdd by 0.8 pF.
- The DAC's unit gates are filtered to vdd by 1 MOhm against their own capacitance, since the reference current (vdd - VGS)/R follows the supply and a trimmed offset returns with it. XMDH bypasses the filter during reset and search. The span select moved into the bias block, ahead of the filter.
- vbp is a pfet diode fed from ibias and filtered by 40 kOhm against the gate capacitance of its copies.
- XCC's bottom plate (csg) lies over an m1 plate on vdd, so its parasitic capacitance no longer divides csg from the supply.

### Attempts

Runs are `signoff sim signoff/aurtide.toml psrr` and schematic runs of the same deck, each at one corner. Figures are at 1, 10 and 100 MHz, the worst over the CI corners.

| Attempt | Change | Worst figures | Where |
|---|---|---|---|
| 1 | Replica with a W 8, L 1 sink, bleed of 80 uA, pfet load for M2, vbg filter on vdd | -7.9, +0.3, -10.3 dB (ss_hot) | schematic |
| 2 | Mirrors and sink at 1.25 uA/um and L 2, bleed of 160 uA, filter pole moved from 9 to 1 MHz | -14.6, -11.0, -19.5 dB (ss_hot) | schematic |
| 3 | Cascode on the common-source device, XMCR narrowed for balance | -12.1, -19.2, -20.4 dB | schematic |
| 3 | the same, drawn | -10.7, -19.4, -11.4 dB (ss_hot) | extracted core |
| 4 | vbg filter at 100 kHz, DAC gate filter, vcas held to vdd, XCC shielded | -17.8, -21.2, -18.1 dB (ss_hot) | schematic |
| 4 | the same, drawn | -14.9, -20.1, -14.4 dB (ss_hot) | extracted core |
| 4 | with XMCR under a cascode and XMH at W 2 | -16.4, -21.4, -15.0 dB (10 MHz at ss_cold, the others at ss_hot) | extracted core, full sign-off run |

In attempt 1 the sink's VDS of 0.2 V at ss_hot sat below its 0.27 to 0.33 V of saturation, so vbg followed vdd only 0.52 to 0.68 at 1 MHz. With an ideal sink the same schematic reached -17.8 dB at 1 MHz, which showed the remaining error in the common-source path: XMCS's output conductance and csg following rgc_out at 0.97. The cascode removed the first of these. A sink of W 160, L 4 left the replica node at 0.925 V per volt as L 2 did, so the sink's length is not what limits it, and the smaller device was kept.

Attempt 4 was found by comparing node transfers on the extracted core and the schematic, and by removing one extracted capacitance at a time from the balun's netlist:

- vcas followed vdd at only 0.76 at 100 MHz on the extracted core, since its diode has 30 kOhm of 1/gm. 0.8 pF to vdd holds it.
- csg's 40 fF to the substrate through XCC's bottom plate took 1.3% off its coupling. Turning XCC over moved that capacitance to rgc_out, which then carried 34 fF to vss and lost 3 dB at 100 MHz. The bottom plate stays on csg over a shield on vdd instead. An m2 shield added 113 fF on csg, cost 70 MHz of bandwidth at ss_cold and gained 0.2 dB, so the shield is on m1 (51 fF).
- At code 01000 the DAC's reference current added 2 to 4 dB at 1 MHz. The gate filter removes that term.
- The balun's balance sets how much of the supply the two paths cancel. XMCR at 3.0 or 3.2 um raised the balance at ss_cold but put 74 mV of systematic offset at ss_hot and cost 1 to 2 dB there, so it stays at 3.5 um.
- Raising XMCB and XMCK to 50 uA for vcas gave NaN in the extracted XMCK fingers' body-resistance noise at ss_hot in the noise bench, and 10 uA with the cap does as well, so they stay at 10 uA.

What remains at ss_hot is rgc_out, and csg with it, 3 to 4% short of vdd. The common-gate device's output conductance carries about 70 uA per volt into rgc_out there, and the vbg replica's node follows vdd at only 0.92 below the filter's pole. On the extracted core rgc_out also carries 18 fF to the substrate through the common-gate wells, which turns its supply swing into signal current at 100 MHz. A cascode on the common-gate device, with its gate near vss, would leave the common-gate device 0.14 V of VSD at ss_cold, and is left for a later step. At ss_cold iin still moves 0.15 V per volt at 100 MHz (0.01 to 0.04 at the other corners), since rgc.g sits only 0.16 V below vdd there and leaves M2's pfet load in triode; a wider M1, which would lower rgc.g, is the next step for that corner. psrr_1mhz and psrr_100mhz stay on the pending list with the figures below. psrr_10mhz is met at every corner.

The figures of the final circuit, from the full sign-off run on the extracted core:

| Corner | 1 MHz | 10 MHz | 100 MHz | 1 GHz |
|---|---|---|---|---|
| tt | -20.1 | -25.6 | -18.4 | +2.7 |
| ss_hot | -16.4 | -22.2 | -15.0 | +2.9 |
| ss_cold | -17.0 | -21.4 | -16.5 | +0.5 |
| ff_cold | -22.5 | -27.5 | -21.6 | +0.6 |

### What moved

From the full sign-off run on the extracted core (the datasheet gives every row): transimpedance at least 63.51 dBOhm (ss_cold, 63.80 before), bandwidth at least 842.7 MHz (ss_cold, 813.5 at ss_hot before), balance 0.839 to 1.015, phase margin at least 51.4 deg (ss_hot, 62.1 at ff_cold before, since the current-source load raises the loop's low-frequency gain and leaves the unity-gain frequency near gm2/CC). The noise average rose from 9.19 to 11.30 pA/rtHz (ss_hot), mostly the bleed's channel noise (1.8 pA/rtHz a finger, eight fingers), so the 10 pA/rtHz stretch row is missed. Before vbp was filtered the reference's noise, copied 18 times, gave 13.65 pA/rtHz. The offset before calibration reaches 66.4 mV over the 40 samples (48.0 before), and after calibration 6.72 mV at most (7.91 before). Power is 3.70 mW at tt (3.62 before).

### Fault vbg_filter_to_vss

The patch returns XCF's bottom plate to vss in layout/core.tcl. At tt it moves the 10 MHz figure from -23.6 to +3.9 dB and the 100 MHz figure to +3.5 dB (measured on the third attempt). Since psrr_100mhz misses at every corner, the fault entry names psrr_10mhz.

## Low-frequency corner and long runs

The balun's common-source gate takes the signal through XCC (2 pF) and its bias through XRB (100 kOhm) from a copy of the common-gate current. Below a corner of 460 to 750 kHz the common-source path therefore drops out of the signal, and the differential transimpedance falls from 64 to 69 dBOhm to about 40 dBOhm, since at DC the copied bias moves the common-source current with the common-gate current and bp and bn move together. The model now carries this as a shelf after the pole pair:

    v(outp) - v(outn) = vos + g_span trim + zt H(s) L(s) (i - ihold)
    L(s) = (fz/fp + s/wp) / (1 + s/wp),  wp = 2 pi fp

A third state u follows the pair's output through a single pole at fp, and (1 - fz/fp) u is taken off the output. Below fz the transimpedance is zt fz/fp. The trim steps and vos come from operating points, so they are unchanged, and the output at DC moves by zt fz/fp per ampere of input, as the transistors' does.

### The fit
Both AC sweeps of the model bench now start at 1 kHz. The pair and its delay are fitted from 10 MHz up as before. The shelf is then fitted below 10 MHz to the ratio of the response to the pair, by least squares on r = fz/fp and 1/wp, in which the ratio is linear, reweighted in each pass so that the error is relative. The pair is fitted once more to the response with the shelf divided out, and the two fits alternate three times. A sweep that starts above 1 kHz, a response that never falls 3 dB below its 10 MHz value, or a shelf with its zero in the right half-plane stops the bench.

The bench prints the transistors' and the model's -3 dB corner below the band from the 10 MHz value (low_corner_khz, model_low_corner_khz), their error (low_corner_error_pct, held at 10% or less by the row model_low_corner), the DC transimpedance (zt_dc_dbohm) and the rms error of the shelf fit. The model's PRBS-15 now follows a lead-in of 2048 bits, the end of the same period, so that the measured period starts with the baseline in its steady state. From `signoff sim signoff/aurtide.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2`:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fz_khz | 24.15 | 15.32 | 49.87 | 26.17 |
| fp_khz | 557.3 | 437.0 | 700.2 | 723.8 |
| zt_dc_dbohm | 39.63 | 39.44 | 40.84 | 36.45 |
| low_corner_khz, transistors | 579.7 | 457.3 | 711.7 | 749.4 |
| model_low_corner_khz | 556.1 | 437.1 | 695.4 | 721.3 |
| low_corner_error_pct (limit 10) | 4.06 | 4.41 | 2.29 | 3.74 |
| Shelf fit error, rms % | 0.83 | 0.78 | 0.42 | 1.11 |
| zt_ohm | 2211.7 | 2675.2 | 1546.0 | 1838.4 |
| f0_mhz | 1010.7 | 708.1 | 930.4 | 1331.1 |
| q | 0.763 | 0.847 | 0.714 | 0.695 |
| delay_ps (not in the model) | 127 | 145 | 112 | 104 |
| bw_error_pct (limit 10) | 0.70 | 1.02 | 0.25 | 1.02 |
| eye_mv, PRBS-15 on the model (limit 60) | 183.9 | 226.9 | 125.6 | 147.4 |
| eye_mv with the shelf flat (fz = fp), scratch run | 221.1 | 263.3 | 154.5 | 183.8 |

The shelf closes the model's PRBS-15 eye by 14 to 20%. The bench takes 14.5 to 16.3 s a corner. The model's corner lies 2 to 4.5% below the transistors' at every corner, because the transistors keep rising by about 0.1 dB from 2 to 18 MHz, a slow doublet that neither the pair nor the shelf carries. The pair's zt then sits about 0.1 dB below the transistors' 10 MHz value, and the shelf lies about 0.1 dB above them near 1 MHz, so both move the model's -3 dB point down. Dividing the shelf out also moved the pair (at tt f0 from 973 to 1011 MHz and q from 0.805 to 0.763), and the bandwidth error rose to at most 1.02%.

### Long runs on the transistors
The runs bench (benches/runs.sp, whole circuit as the chain bench) calibrates with 50 uA held, then sends 0 and 100 uA at 1 Gb/s from 1.0 us. PRBS-15 from the all-ones register ends its period on the run of 15 ones and starts it on the run of 14 zeros, so the window of 256 bits straddles the period's wrap: its last 64 bits and its first 192. The 512 bits of the period ahead of the window go first as a lead-in, 1.4 to 2.3 time constants of the shelf. tools/eye.py measures the window (`--pattern runs`), and the stimulus is benches/runs.inc from `python3 tools/prbs.py --pattern runs`. A run takes 39 s at tt.

We ran the fitted model at each corner on the same stimulus (scratch decks from the model bench's own), to compare the window with and without the shelf and to check its lead-in:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| runs eye_mv, transistors (limit 60) | 189.6 | 234.8 | 129.2 | 150.9 |
| runs bit_errors (limit 0) | 0 | 0 | 0 | 0 |
| Model on the window, 512-bit lead-in (mV) | 189.5 | 234.2 | 128.8 | 151.3 |
| Model on the window, 4096-bit lead-in (mV) | 189.3 | 233.9 | 128.7 | 151.1 |
| Model on the window, shelf flat (mV) | 221.1 | 263.5 | 154.5 | 183.8 |

The model with its shelf lands within 0.6 mV of the transistors at every corner, while the model without it is 25 to 33 mV wider. A lead-in eight times longer moves the model's window eye by at most 0.33 mV, so the 512 bits are enough. The chain bench's PRBS-7 eye at tt is 217.4 mV, since a 127-bit pattern hardly moves the baseline. A first-order estimate of the baseline puts the worst one of the whole PRBS-15 period on the last bit of the 15-bit run, which the window holds, and the worst zero about 335 bits after the wrap, outside a 256-bit window. The model's full-period eye is 3 to 7 mV below its window eye.

### Droop over the 15-bit run
Differential output at each bench's best eye phase, from the third to the last bit of each run. The first two bits still carry the pair's step response, and at ss_hot the first bit of the ones run reads 28 mV above the second.

| Droop (mV) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 15 ones, 3rd to 15th bit, transistors | 3.0 | 3.0 | 2.1 | 3.8 |
| 15 ones, 3rd to 15th bit, model | 3.9 | 4.0 | 3.3 | 4.2 |
| 14 zeros, 3rd to 14th bit, transistors | 5.1 | 4.5 | 5.3 | 6.1 |
| 14 zeros, 3rd to 14th bit, model | 4.5 | 4.4 | 3.9 | 5.0 |

On the transistors that is 1.1 to 3.2% of the swing between the two runs (230 mV at tt, 165 mV at ss_cold). The model's droop is nearly a straight line from the third bit on. On the transistors the ones hold flat for three or four bits and then fall faster, which is the 2 to 18 MHz doublet above, and the zeros droop more than the ones, which a linear model cannot show. The likely cause is that the balun's currents, and the copy that biases the common-source gate, move with the photocurrent. The eyes over the window still agree within 0.6 mV.

### Planted fault rgc_load_short with the shelf
With RD drawn at a quarter of its length the outputs sit at the rail and the transistors' transimpedance is a flat 40 Ohm from 1 kHz to 300 MHz, with no corner below the band. The model bench now stops at that point with "the response never falls 3 dB below its 10 MHz value down to 1000 Hz", so model_eye, model_bandwidth and model_low_corner give no value and fail, where model_eye failed before on its value (3.95 mV at tt). We checked this with `signoff sim signoff/aurtide.toml model --corner tt` in a scratch copy with the patch applied and the GDS rebuilt. The whole faults check was not run again.

The bench now runs to the end under the fault. Where the transistors' response never falls 3 dB below its 10 MHz value down to the start of the sweep, the shelf is turned off (fz = fp, at the sweep start) and only the pair is fitted, and the shelf fit error becomes the pair's rms error below the band. Each corner comes with a flag (low_corner_found, model_low_corner_found). A response without a corner prints the sweep start (1 kHz) as an upper bound of its corner, and low_corner_error_pct is printed only where both responses have a corner, so under the fault model_low_corner fails for want of a value rather than passing on a made-up zero. With the patch applied and the GDS rebuilt, `signoff sim signoff/aurtide.toml model --corner tt` gives eye_mv = 3.90 (model_eye missed, limit 60), bw_error_pct = 0.89 (model_bandwidth met), zt_ohm = 39.0, fz_khz = fp_khz = 1 and a shelf fit error of 1.64%.

### Model fit after the supply-rejection change (tt, ss_hot, ff_cold)

The model bench stopped with no shelf fitting below the band. The differential transimpedance at 1 kHz had turned from +96 to -88 Ohm, since XMCR was narrowed to 3.5 um for balance under the cascode and the common-source path's DC copy now outweighs the common-gate path. The shelf's zero therefore sits in the right half-plane, near -21 kHz. The fit and the model now take a signed zero (fz_khz), and the model bench passes at every CI corner with its low corner within 2.0 to 2.7% and its bandwidth within 1.0 to 2.3%.
## Comparator memory (review finding 21)

### The fault on the comp bench
The comp bench now holds -1 mV for two 50 MHz cycles, then +1, -1, +0.3 and -0.3 mV for four cycles each, so that every level follows decisions of the opposite sign, before its offset ramp (now from 351 ns). Each level starts 1 ns after a rising clock edge, once the latch has decided, which leaves the kickback filter 19 ns to settle on it, as the search has 20 ns from a code change to its decision. The bench prints memory_mv, the largest gap over the 16 edges of the four levels between the differential at the input pair's gates (xcomp.filtered_p minus xcomp.filtered_n) and the source's differential ahead of the 300 Ohm resistors, taken 300 ps before the clock crosses mid-supply, so before the kick. decision_1mv_ps now takes the rise at the first +1 mV edge and the fall at the first -1 mV edge, both_low_ps the 18 held cycles. A run still takes about 7 s. The gap includes the filter's own settling after the 2 mV step, about 0.06 mV of the figure at ss_hot on the landed cell (first edge of the +1 mV level against the three after it).

On the landed cell (`signoff sim signoff/aurtide.toml comp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4`) memory_mv was 0.225, 0.464, 0.140 and 0.106 mV at tt, ss_hot, ss_cold and ff_cold. After a high decision the gates sat 0.40 mV below the source at ss_hot, after a low one as far above, and at +-0.3 mV q alternated high and low. The ramp's offset read +0.59 mV at ss_hot, the top of that band.

Saved nodes at ss_hot (+1 mV held, a high decision) show where the gap comes from. The tail's fall pulls the gates' common mode about 250 mV down within 1 ns, and the precharge lifts it to 0.32 V above the source just after the falling edge. The differential kick comes once the latch has decided: 1.5 ns after the edge the falling latch output (on) discharges through XM3 into dp, which rises back to 0.37 V while dn is at 0.06 V, and the gates part by +56 mV through the pair's gate to drain capacitance. The filter drains part of that bump, which leaves -5.5 mV once both sides are back at 0 V; the precharge at the falling edge adds +12 mV for 0.5 ns, as dp, tied to on through XM3, rises ahead of dn. 20 ns after the decision, -0.42 mV remained. The gap decayed with 4.2 to 4.6 ns in the low phase and 5.7 ns in the high phase, not the 2.5 ns noted when the filter landed: the input pair's gate (W 16, L 2, some 270 fF in inversion) adds to the 210 fF.

A row comparator_memory holds memory_mv to at most 0.1 mV. It names no samples, so signoff judges it on the plain run at every corner: seeds are drawn only for a row with samples = N (points() in signoff's spec check), and `comp --corner tt --samples 30` judges it on the nominal tt run while comparator_offset takes the 30 samples. With mismatch the bench's gap also holds a part that does not change with the decision, from the pair's and the filter's mismatch acting on the common-mode kick. Over the 30 samples of the final cell memory_mv reached 0.107 mV (sample 2), with every gap in that sample between -0.107 and -0.075 mV, so the part that follows the last decision was 0.032 mV there and at most 0.035 mV in any sample.

### Attempts
All on a scratch copy of the comp deck, run by ngspice with signoff's start-up file (its figures agree with `signoff sim` to the digit), with the cell changed as listed. Bandwidth comes from the ac bench and the threshold from the threshold bench, both with `signoff sim signoff/aurtide.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold` on copies of the work tree. Figures are tt, ss_hot, ss_cold, ff_cold unless a corner is named; R and C are at tt, and the decision time is the worst of the four corners (ss_cold).

| Cell | memory_mv | decision_1mv_ps | threshold_mv | bw_mhz | Sigma at tt (mV) |
|---|---|---|---|---|---|
| landed: 9.5 kOhm, 210 fF, pair L 2 | 0.225, 0.464, 0.140, 0.106 | 1702 | +0.29, +0.51, +0.07, +0.06 | 1076.8, 813.5, 937.4, 1295.3 | 1.08 (1.14 on the former ramp) |
| 9.5 kOhm, 410 fF | ss_hot 0.555 | | | | |
| 9.5 kOhm, 810 fF | ss_hot 0.509 | | | | |
| 9.5 kOhm, 100 fF | ss_hot 0.278 | ss_hot 1737 | | | |
| 9.5 kOhm, 53 fF | ss_hot 0.134 | ss_hot 1913 | | | |
| 9.5 kOhm, 20 fF | ss_hot 0.046 | ss_hot 2078 | | | |
| 2.6 kOhm, 810 fF (the review's what-if) | 0.044, 0.096, 0.030, 0.020 | 1589 | | 996.4, 770.6, 850.0, 1154.2 | |
| 2.6 kOhm, 210 fF | 0.005, 0.010, 0.006, 0.005 | 1713 | +0.13, +0.09, +0.29, +0.19 | 999.3, 771.7, 862.0, 1161.3 | |
| 2.6 kOhm, 100 fF | 0.008, 0.006, 0.009, 0.009 | 1777 | | 1006.8, 776.0, 878.9, 1176.5 | |
| 4.9 kOhm, 210 fF | 0.030, 0.082, 0.018, 0.013 | 1710 | | 1049.1, 798.6, 907.7, 1246.8 | |
| 4.9 kOhm, 100 fF | 0.011, 0.027, 0.013, 0.007 | 1812 | +0.13, +0.09, +0.29, +0.19 | 1049.9, 799.1, 910.7, 1248.4 | |
| 5.3 kOhm, 76 fF | 0.011, 0.024, 0.013, 0.008 | 1870 | +0.13, +0.09, +0.29, +0.19 | tt 1055.4, ss_hot 801.8 | |
| 5.3 kOhm, 100 fF | 0.015, 0.037, 0.014, 0.008 | 1814 | | tt 1054.8, ss_hot 801.5 | |
| 5.8 kOhm, 76 fF | 0.014, 0.032, 0.014, 0.010 | 1875 | +0.13, +0.09, +0.29, +0.19 | tt 1059.5, ss_hot 803.8 | |
| 5.8 kOhm, 100 fF | 0.020, 0.050, 0.016, 0.010 | 1822 | +0.13, +0.09, +0.29, +0.19 | 1059.1, 803.5, 918.7, 1263.6 | 1.02 |
| 6.3 kOhm, 76 fF | 0.020, 0.042, 0.015, 0.011 | 1878 | | tt 1062.6, ss_hot 805.5 | |
| 6.3 kOhm, 100 fF | ss_hot 0.066 | | | ss_hot 805.3 | |
| 7.2 kOhm, 100 fF | ss_hot 0.109 | | | | |
| landed filter, pfets W 2 shorting dp to dn and on to op in the low phase | ss_hot 0.578 | ss_hot 1608 | | | |
| landed filter, nfet W 4, L 2 from each gate to the other side's drain (source and drain both there) | ss_hot 0.215 | ss_hot 1737 | | | |
| the same, W 5 | ss_hot 0.107 | ss_hot 1792 | | | |
| the same, W 5.5 | 0.064, 0.049, 0.039, 0.040 | 1898 | | | |
| the same, W 6 | ss_hot 0.093 | ss_hot 1823 | | | |
| the same, W 8 | ss_hot 0.389, opposite sign | ss_hot 1918 | | | |
| landed filter, pair L 1 | 0.016, 0.048, 0.012, 0.011 | 1318 | +0.13, +0.08, +0.06, +0.06 | 1076.7, 813.4, 937.4, 1295.2 | 1.40 |
| landed filter, pair L 1.5 | ss_hot 0.196 | ss_hot 1416 | | | |
| 7.2 kOhm, 210 fF, pair L 1.5 | ss_hot 0.098 | ss_hot 1424 | | | |
| 5.8 kOhm, 210 fF, pair L 1.5 | 0.023, 0.052, 0.009, 0.008 | 1493 | | | |
| 7.2 kOhm, 100 fF, pair L 1.25 | 0.008, 0.014, 0.010, 0.012 | 1479 | +0.13, +0.09, +0.06, +0.06 | 1067.7, 808.3, 928.1, 1279.1 | 1.20 |
| **7.2 kOhm, 100 fF, pair L 1.5 (landed now)** | 0.017, 0.031, 0.007, 0.012 | 1591 | +0.13, +0.09, +0.06, +0.06 | 1067.7, 808.3, 928.0, 1279.0 | 1.12 |

What the filter keeps at the next edge follows its time constant, with the pair's gate counted, far more than the size of the kick. A larger cap holds a smaller kick but drains it more slowly, and at 9.5 kOhm 410 and 810 fF left more than 210 fF. The review's what-if (a quarter of the resistance, four times the cap) met 0.1 mV only just, 0.096 at ss_hot. The same resistance with the cap left at 210 fF gave 0.010 mV, but the filter loads outp and outn with its resistor above a few hundred MHz, and the bandwidth at ss_hot fell to 772 MHz, under the 800 MHz stretch goal; 4.9 kOhm still gave 799 MHz. A smaller cap keeps the resistor and the bandwidth, but the gates then follow more of the tail's common-mode kick, which lowers the pair's gate drive while it integrates: 53 fF slowed the decision at ss_hot by 0.3 ns and 20 fF took it past 2 ns.

Shorting dp to dn and on to op in the low phase made the gap larger, since the kick that stays is the one of the decision, not of the precharge. The neutralising devices (an nfet from each gate to the other side's drain, half the pair's width, in inversion while that drain is low as the pair's own device is) cancel the decision's bump only near W 5.5, where tt was left at 0.064 mV and the decision slowed by 0.2 ns, and the cancellation depends on the two devices' regions tracking over corners and mismatch. A shorter input pair has less gate to couple to dp and dn and less to drain, and it is faster: L 1 alone met the row at 0.048 mV with the landed filter and bandwidth, but the comparator's sigma rose from 1.08 to 1.40 mV of the 2 mV allowed.

The landed cell takes the pair at W 16, L 1.5 (24 um2) with 7.2 kOhm (res_high_po W 1.41, L 30) and 100 fF (MIM 7 x 7 um). memory_mv is at most 0.031 mV (ss_hot), and after the falling edge the gap now decays with 1.3 to 1.8 ns at ss_hot. The decision is faster than on the landed cell at every corner, the bandwidth at ss_hot is 5 MHz lower (808.3 MHz) and the offset sigma 1.12 mV against 1.08 mV. The threshold bench flips q at the same decision of its ramp as before at ss_cold and ff_cold, one decision earlier at tt, and four earlier at ss_hot, where it no longer reads the top of a dither band (+0.09 against +0.51 mV); the threshold is read to within one step of 0.11 to 0.22 mV, so the cells of the table that give the same threshold are not told apart by it. The filter's kT/C is not simulated, since devices are silent in transient; on 100 fF of MIM alone it would be 0.2 mV rms on each input at 27 C, against the 0.12 mV estimated for 210 fF and the gate, and the pair's gate in the low phase lowers it.

### Final runs
Final cell, schematic comparator with the drawn cells extracted (`signoff run signoff/aurtide.toml`, SIGNOFF PASS, 29 of 29 spec rows and 3 of 3 faults, 6 min 9 s on 8 cores):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| memory_mv | 0.017 | 0.031 | 0.007 | 0.012 |
| comp offset_mv | +0.19 | +0.19 | +0.19 | +0.19 |
| decision_1mv_ps | 1173 | 1515 | 1591 | 870 |
| both_low_ps | 0 | 0 | 0 | 0 |
| threshold_mv | +0.13 | +0.09 | +0.06 | +0.06 |
| step_mv | 0.16 | 0.11 | 0.22 | 0.13 |
| Trim code, photocurrent at the flip (uA) | 14, 40.0 | 12, 123.5 | 13, 89.0 | 15, 50.0 |
| Bandwidth (MHz) | 1067.7 | 808.3 | 928.0 | 1279.0 |
| Transimpedance at 100 MHz (dBOhm) | 66.99 | 68.66 | 63.87 | 65.38 |

The offset sigma is 1.12 mV over 30 samples at tt, where 10 samples did not follow 1 mV and left out decision_1mv_ps, as the bench's may_fail allows. Drawn at all four CI corners (`comp --corner tt,ss_hot,ss_cold,ff_cold` with the row's 30 samples) it lies between 1.07 and 1.22 mV (ss_hot). In the same run the offset after calibration is at most 7.91 mV over the 40 samples, the eye at least 152.9 mV (ss_cold) with 0 bit errors at every corner, 3.62 mW at tt, and the model's bandwidth error at most 0.69%. The comp bench at the six crossings (`signoff sim crossings/aurtide_crossings.toml comp --samples 0`) gives memory_mv at most 0.024 mV (ff_rc_high) and the decision at most 1579 ps (ss_1v71_0c). doc/crossings.md and doc/datasheet.md were not regenerated.
## Modes

### Span low
The dac bench goes on after its span-high sequence. At 2400 ns span falls and the half unit returns to dacn, so that hold is high again, and the code steps from 00000 to 11111 at 2750 ns. A trace at tt showed the unit bias settling from the span change with about 60 ns: 100 ns after the change the output lay 1.6 mV from its final value, and 280 ns after it within 0.1 mV. Each end is therefore read over the last 70 ns of its segment, and the bench is 550 ns longer than before. With `signoff sim signoff/aurtide.toml dac --corner tt,ss_hot,ss_cold,ff_cold -j 2`:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| span_low_mv | 63.49 | 64.32 | 62.40 | 61.91 |
| lsb_low_mv | 4.10 | 4.15 | 4.03 | 3.99 |
| span_mv, span high | 123.48 | 123.56 | 117.59 | 120.68 |

The low span is 51.3 to 53.1% of the high one, so the second reference diode halves the unit current to within a few percent at every corner.

### Calibration with span low
cal_low is the cal bench with span low, 50 uA held and its measurement lines. To judge a sample on what the trim can reach, the bench also reads that sample's own ends. 90 ns after the designed done, kit multiplexers (sky130_fd_sc_hd__mux2_1) between the logic's output buffers and the trim inputs hand the code to the bench: 00000, then 11111 120 ns later, both with the half unit on dacn. The multiplexers sit in the bench and not in the IP. With the half unit on dacp the trim can set the output anywhere between the two ends, each half a step above the level read, so an offset beyond either end leaves at least its distance from zero (unreachable_mv). The row holds offset_after_reach_mv, which is offset_after_mv less unreachable_mv, to 12 mV. A sample within the span is held to its plain residue, and a sample beyond it is printed with beyond_span 1, counted by the quoted row beyond_span_low and judged on the residue that the trim could have reached, never set to zero.

We chose the sample's own ends over a fixed bound because mismatch moves the low span by about 3 mV around its nominal value (59.8 to 65.9 mV over the 40 samples), and a fixed bound would either hold a sample to a reach that it does not have or excuse a residue that it could have trimmed. The read-back costs 240 ns a run, about 25 s in all at tt. The ends are read with hold high while the residue is read with hold low, so for a sample beyond the span the two bias states can differ by a mV or two. A scratch run at tt with 280 uA drawn from outp by the bench (offset before calibration 66.0 mV against a span of 62.8 mV) ended at code 11111 with beyond_span 1, unreachable_mv 3.38 and offset_after_reach_mv 1.53 mV.

With `signoff sim signoff/aurtide.toml cal_low --corner tt,ss_hot,ss_cold,ff_cold --samples 10 -j 2`, 10 samples a corner:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset_before_mv, largest | 46.07 | 46.73 | 34.82 | 41.62 |
| offset_after_mv, largest | 4.08 | 7.06 | 2.53 | 5.00 |
| span_low_mv, per sample | 61.34 to 64.98 | 62.69 to 65.86 | 60.21 to 63.68 | 59.79 to 63.38 |
| beyond_span | 0 of 10 | 0 of 10 | 0 of 10 | 0 of 10 |
| final_code | 4 to 24 | 4 to 25 | 7 to 19 | 5 to 27 |
| cal_time_ns | 545.2 to 545.3 | 545.3 | 545.3 | 545.2 to 545.3 |

No sample lies beyond the low span, so offset_after_reach_mv equals offset_after_mv in every run, at most 7.06 mV (ss_hot, sample 5). The multiplexers leave the search untouched (28 cycles at every corner). The first attempt at this sweep stopped at ss_cold, sample 6, and the signoff process ended without a line of output. The cause was not found, and the whole sweep was run again with the result above.

### 1.25 Gb/s and wake-up
The rate bench runs the whole circuit as the chain bench does, calibration at the held average and then PRBS-7 from 1.0 us, but sends 32 lead-in bits and one whole pattern, and its bit period and average come from the deck's parameters rate_gbps and level_ua. Its stimulus (benches/prbs7_rate.inc, from `tools/prbs.py --parameters`) writes every corner point as an expression of t_data, unit and i_hold. The deck writes its stream timing beside the record, and tools/eye.py reads it with `--timing`, so the eye follows the deck's bit period. The eye tool's phase search now spans a fixed 3 ns, whatever the bit period, so that it does not shrink with the period.

The wake bench holds en low for 1 us with 50 uA of light. rst_n is held low across the clock edges at 10 and 30 ns, since the co-simulated logic needs a real edge, and is high from 45 ns on. en then rises, wake_ns is read from en to done, and data starts 1 us after en, as in the chain bench.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rate eye_mv | 217.6 | 260.1 | 151.7 | 178.9 |
| rate bit_errors | 0 | 0 | 0 | 0 |
| rate latency_ps | 820 | 820 | 840 | 560 |
| wake_ns | 550.2 | 550.3 | 550.3 | 550.2 |
| wake eye_mv | 216.5 | 260.1 | 151.3 | 177.6 |
| wake bit_errors | 0 | 0 | 0 | 0 |

From `signoff sim signoff/aurtide.toml rate wake --corner tt,ss_hot,ss_cold,ff_cold -j 2`. A rate run takes about 26 s at tt and a wake run about 43 s, since the idle microsecond is simulated too.

### Data-rate and input-range sweeps
`make modes` runs the rate bench at each point of modes/aurtide_modes.toml and each CI corner, one `signoff sim` a make job with `--at` for the point's parameters, and writes doc/modes.md with tools/modes_report.py. The 36 runs took under 6 minutes with `make modes -j 4`. Every point passes at every corner, so the limits lie beyond the sweeps: 2.0 Gb/s at 50 uA (eye at least 126.3 mV, ss_cold) and 150 uA at 1 Gb/s (eye at least 423.6 mV, ss_hot).

The eye grows by about 4.6 mV/uA of average up to 125 uA, but at ss_hot it falls from 620.8 mV at 125 uA to 423.6 mV at 150 uA. In that run the ones compress to 245.8 to 270.7 mV (284.8 to 309.7 mV at 125 uA) and the highest zero rises from -336.1 to -177.8 mV, so the zeros after a run of ones recover late. That fits M1 being cut off during ones near 130 uA average at ss_hot, as the review predicted. At tt the ones and zeros still grow at 150 uA. The buffer source XMSP leaving saturation near 85 uA at ss_hot shows no sign in the eyes.

### Threshold bench and the DC copy of the common-source path (tt, ss_hot, ff_cold)

With XMCS under its cascode and XMCR narrowed to 3.5 um for balance, the common-source DC copy (half high, csg on its replica) ran 0.84 (ss_cold) to 1.15 (ss_hot) of the common-gate current. The systematic offset then took opposite signs at the two temperatures (-34 mV at ss_hot, +27 mV at ss_cold, final codes 23 and 13), half of the ss_hot samples lay beyond the low span, and the DC transimpedance with half high fell from about +100 to -88 Ohm at tt. The copy's ratio followed temperature because XMCR, a diode at a VSD near 1 V, set the current that XMCS carried at 0.55 V of VSD, and the two differ in channel-length modulation. XMCR now sits under a cascode (XMCRC) from vcas, so it sees XMCS's VSD, and at 4.6 um the copy runs 0.81 to 0.96 of the common-gate current with final codes 13 to 14 at every corner.

The threshold bench ramped the photocurrent and relied on a DC transimpedance near +100 Ohm to move the output. With the copy matched it is only 9 Ohm at tt, so a ramp moves the output by under 1 mV. The bench now sweeps the photocurrent's slope instead: a parabola from 100 ns, lowest at 600 ns, moves the output by b dI/dt (b from the same 1 kHz ac point) through 12 mV, 0.24 mV a decision, around the code whose output lies closest to zero. The thresholds are +0.03 to +0.16 mV with steps of 0.24 to 0.39 mV at the four CI corners (extracted core).

### Offset after calibration of 14 mV (ss_hot, sample 8)

The first full run with XMCRC missed offset_after_cal at ss_hot: 14.1 mV for a sample that started 86 mV off. A trace of the search showed two causes, and a third after the first two were mended:

- vbd, the DAC's unit gate, slewed from vdd to its level on the 2.8 uA of one reference diode and was still 70 mV above it at the first decision, so the trim grew after the search. Four diodes of the unit's size now carry the whole reference current, and vbd settles by 200 ns.
- csg settled through XMH, a W 1 switch passing 0.8 V at ss_hot, with 2 pF of XCC behind it, and drifted 3 mV during the search, which the common-source device turns into 12 mV at the output. At W 4 it settled, but its charge at release put -6 mV on the output, which XRB takes 200 ns to drain. W 2 settles in time and leaves about -2 mV.
- With the mismatch seeds reordered by the new devices, the residues over ten samples a corner are -7.6 to +3.2 mV (single-corner runs with 10 samples).

### Modes and crossings on the final circuit

`make modes` on the final circuit passes every data rate up to 2.0 Gb/s at every corner (smallest eye 109.5 mV at 2.0 Gb/s, ss_cold), and every input level up to 125 uA average. At 150 uA the eye closes at ss_hot with 27 errors, which is where review finding 29 puts the input device's cut-off during ones (near 130 uA at ss_hot). It was not probed further. `make crossings` meets every row at the six crossings but psrr_1mhz and psrr_100mhz (worst -15.3 and -14.3 dB at ss_1v71_0c) and the noise stretch (12.2 pA/rtHz at ff_1v71_100c). A first run of both shared the machine with `make datasheet`, whose layout step removed the GDS for a moment, and seven runs stopped with no layout; they were run again.


## Ground

The psrr bench moves vdd alone with vss on the bench ground. iin sits about one VGS above vss and follows it, so a bounce of the IP's vss against the photodiode's return drives a current through the photodiode's 10 kOhm and 0.35 pF that the front end amplifies as signal (review finding 39). By hand, with the transimpedance of the ac bench, that is about -5 dB per volt at 100 MHz at tt.

The ground bench (benches/ground.sp) puts the IP's vss on a node of its own, driven from the bench ground with 1 V of ac. The photodiode cathode's source, the 50 uA reference with its 1 MOhm and the 100 fF limiting-amplifier loads return to the bench ground. The control pins follow the IP's own rails (the code bits through sources that copy vdd - vss), as they would from the search logic. One run moves vss alone with vdd clean against the bench ground, the other moves vdd and vss together. Each figure is the worse of codes 10000 and 01000 with the half unit on dacp and 50 uA held, in dB of differential output per volt.

Nothing of the IP is tied to node 0. In the run folder's cells.spice the kit buffers and inverters take VGND and VNB from vss, the extracted cells have their bulks and substrate capacitances on vss or vdd, and the kit's MOS, resistor and MIM models keep their bulk or substrate as a terminal. The bench also checks it at its operating point: the current that the bench sources put into the IP and the current that leaves by vss agree to within 1e-7 uA at every corner (gnd_return_error_ua).

Figures from `signoff sim signoff/aurtide.toml ground --corner tt,ss_hot,ss_cold,ff_cold -j 2 --samples 0`, input stage and balun extracted, the other blocks schematic:

| Corner | vss, 1 MHz | vss, 10 MHz | vss, 100 MHz | vss, 1 GHz | both, 1 MHz | both, 10 MHz | both, 100 MHz | both, 1 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | -17.8 | -13.7 | -7.0 | +8.9 | -13.9 | -12.7 | -5.3 | +11.3 |
| ss_hot | -16.4 | -11.9 | -5.3 | +7.4 | -11.4 | -10.6 | -3.2 | +9.6 |
| ss_cold | -24.7 | -15.4 | -11.2 | +0.3 | -18.0 | -16.2 | -8.8 | +5.8 |
| ff_cold | -19.8 | -15.7 | -8.9 | +7.7 | -16.6 | -14.9 | -7.5 | +10.0 |

The bench also prints the hand figure, the photodiode's admittance times the transimpedance from a run with 1 A of ac in the photocurrent and clean supplies. With both rails moving the simulation lies within 0.2 dB of it at 1 MHz, 100 MHz and 1 GHz at every corner (at 100 MHz -5.34 against -5.35 dB at tt, -3.18 against -3.19 at ss_hot). The IP then moves as a whole and the photodiode current is the only input.

With vss alone the figures are 0.8 to 6.7 dB lower, because moving vss alone also lowers the IP's own supply by 1 V. The output's response to its supply, which the psrr bench measures on vdd (-19.1 dB at 100 MHz and +2.3 dB at 1 GHz at tt, code 10000), partly cancels the photodiode current. The photodiode current itself is close to the hand value: at tt iin follows vss to within 2% at 100 MHz (239 uA per volt against 242) and overshoots it at 1 GHz (2308 against 2201 uA per volt), where the input stage's impedance has risen. At ss_cold iin follows vss only 0.85 at 100 MHz (206 uA per volt), the corner at which iin also moves 0.15 V per volt of supply, and the cancellation is largest there.

No change inside the IP can reject this path, since the current is indistinguishable from light. The datasheet states that the photodiode's cathode must return to the IP's vss pad, directly or through the decoupling of its own supply, or share one ground with the IP's vss. The eight figures are quoted rows without limits (ground_1mhz to ground_1ghz for vss alone, rails_1mhz to rails_1ghz for both). The decoupling that the lane needs is to be sized from them.

## Bias filters and the residue after done

vbp and vbc are now filtered well below the band, and the calibration benches read the residue twice, 30 ns and 1 us after done (cal_low reads it 300 ns after done since the noise step, see below).

- vbp: XRVP is 130 kOhm into 2.3 pF of MIM to vdd (XCVP), a pole near 450 kHz with XMPL's gates. While hold is high (reset and search) an nfet (XMPH, W 1) bypasses XRVP, so vbp settles from en before the first decision, and at the release its charge lands on XCVP. A first version also had 0.13 pF to vss (XCVS), set as below, which was taken out once the bleed left vbp (section "Noise").
- vbc: 0.65 pF of MIM to vdd (XCBC) against XRC and the diode, a pole near 25 MHz, so vbc settles from en within the 16-cycle wait and needs no bypass. XRC moved to the drawn width of 1.41 um at the same 6.6 kOhm, and vbc moved by under 2 mV.
- vbf is not filtered, since its noise is common mode at the outputs (design review, finding 37).

The noise and psrr runs are `signoff sim signoff/aurtide.toml noise psrr loop --corner tt,ss_hot,ss_cold,ff_cold -j 2`, with the input stage and balun from the extracted core and the bias block from its schematic. The cal runs are `signoff sim signoff/aurtide.toml cal cal_low --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`, on the same netlists. "Before" is the released circuit.

| Figure | Corner | Before | vbp filter | vbp and vbc filters |
|---|---|---|---|---|
| in_avg_pa (pA/rtHz) | tt | 10.86 | 10.42 | 10.03 |
| | ss_hot | 11.30 | 10.93 | 10.56 |
| | ss_cold | 11.20 | 10.74 | 10.53 |
| | ff_cold | 11.28 | 10.79 | 10.20 |
| psrr 1, 10, 100 MHz (dB) | tt | -20.1, -25.6, -18.4 | -22.7, -39.0, -17.9 | -22.4, -29.5, -19.9 |
| | ss_hot | -16.4, -22.2, -15.0 | -20.6, -28.5, -15.0 | -20.4, -28.3, -18.5 |
| | ss_cold | -17.0, -21.4, -16.5 | -20.4, -23.0, -16.1 | -20.3, -23.2, -18.8 |
| | ff_cold | -22.5, -27.5, -21.6 | -23.3, -35.2, -20.5 | -22.9, -27.7, -18.5 |
| psrr 1 GHz (dB), worst | | +2.9 (ss_hot) | +2.8 (ss_hot) | +0.5 (ss_hot) |
| phase_margin_deg | tt, ss_hot, ss_cold, ff_cold | 52.2, 51.4, 68.5, 55.1 | 51.4, 50.2, 65.0, 54.3 | 50.9, 51.3, 66.3, 51.7 |

In the bias block XRVP now gives 0.25 pA/rtHz at ss_hot (2.59 before), XMN1 0.25 (1.44) and XMPC 0.21 (1.83), and the block as a whole under 0.5 pA/rtHz. What remains above the 10 pA/rtHz stretch row is the bleed, the balun and the auxiliary amplifier. psrr_1mhz is now met at every corner, psrr_10mhz keeps 3.2 dB of margin (ss_cold), and psrr_100mhz, still pending, is 3.5 dB better at ss_hot.

The residue without mismatch, in mV at done + 30 ns and done + 1 us, from the cal and cal_low runs above:

| Bench | Circuit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| cal | before | -2.20, +0.19 | -7.02, -4.44 | +1.69, +2.70 | -6.53, -4.23 |
| cal | vbp filter | -1.74, +0.12 | -6.57, -4.52 | +2.00, +2.67 | -6.12, -4.28 |
| cal | vbp and vbc filters | -1.74, +0.12 | -6.57, -4.52 | +2.00, +2.68 | -6.12, -4.28 |
| cal_low | before | -3.46, -0.75 | -2.39, +0.12 | -1.52, -0.38 | -3.77, -1.37 |
| cal_low | vbp and vbc filters | -3.01, -0.82 | -1.93, +0.04 | -1.20, -0.40 | -3.36, -1.41 |

The final codes (13, 14, 13, 13 for cal and 10, 13, 10, 11 for cal_low) and the calibration time (545.2 to 545.3 ns) did not change. offset_after_mv is now the larger magnitude of the two readings, 1.74, 6.57, 2.68 and 6.12 mV, and offset_after_reach_mv 3.01, 1.93, 1.20 and 3.36 mV. At ss_cold the later reading is the larger.

With mismatch, `signoff sim signoff/aurtide.toml cal --corner tt,ss_hot --samples 10 -j 2` on the final circuit gives offset_after_mv of at most 7.19 mV (tt, sample 9, the earlier reading) and 4.85 mV at ss_hot (sample 5, the later reading), final codes 8 to 22 and calibration times of 545.2 to 545.3 ns. Every sample moves by +1.6 to +2.4 mV between the two readings.

As a check of the whole circuit, the chain bench at tt gives an eye of 219.2 mV, 0 bit errors and 3.70 mW, and the wake bench at ss_hot wakes in 550.3 ns with an eye of 274.6 mV and 0 bit errors (`signoff sim signoff/aurtide.toml chain --corner tt` and `wake --corner ss_hot`, extracted core). The other corners of these benches were not run.

### Supply rejection with the whole vbp filter on vdd (ss_hot)
With all of the filter capacitance on vdd, psrr_10mhz rose from -22.2 to -15.3 dB and psrr_1mhz from -16.4 to -15.5 dB at ss_hot. Node transfers from a copy of the psrr deck showed vbp following vdd at 0.992 from 1 to 100 MHz, where the released circuit's vbp, filtered by the copies' own gates, followed at 0.983 at 1 MHz and 0.96 above 10 MHz. That shortfall had let the bleed and XMPL carry a little more current as vdd rose, which made up for rgc_out falling short of vdd (0.972 at 10 MHz before, 0.958 with the filter on vdd). A small part of the filter now goes to vss. The size of XCVS was set from psrr runs at ss_hot and ss_cold:

| XCVS (um) | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|
| none | -15.5, -17.8 | -15.3, -16.7 | -13.7, -14.3 |
| 7 | -20.2, -20.1 | -25.4, -21.9 | -15.0, -16.0 |
| 8 | -20.9, -20.6 | -33.7, -24.3 | -14.8, -16.3 |
| 9 | -20.7, -21.0 | -30.5, -28.1 | -14.3, -16.5 |
| 10 | -19.5, -21.2 | -23.1, -35.9 | -13.5, -16.5 |

The figures are at ss_hot and ss_cold, in that order, with no capacitor on vbc. At 100 MHz the vbc filter then decided the figure. With XCVS at 7.5 um, 0.65 pF from vbc to vss gave -13.9 dB at ss_hot, no capacitor -15.0 dB and the same capacitor to vdd -18.5 dB. XCVS at 7.5 um with vbc's capacitor on vdd was kept from runs at 7, 7.5 and 8 um over the four corners, as the best 1 MHz figure that keeps 100 MHz at -18.5 dB or lower. The gain depends on the bleed's and XMPL's gm, so XCVS had to be set again when the bleed changed. With the degenerated bleed on a line of its own (section "Noise") any XCVS made every figure worse, and the same compensation now comes from the bleed's own filter.

### Offset after calibration still moving 1 us after done (every corner)
With the residue read 30 ns and 1 us after done, the released circuit moved by +2.38, +2.58, +1.01 and +2.29 mV (tt, ss_hot, ss_cold, ff_cold), as the design review reported (finding 31). We held the trim for 1.6 us after done in a copy of the cal deck at ss_hot on the extracted core, probed the held nodes, and tied one hold switch at a time to vdd:

| Switches held on | Offset change, done + 30 ns to + 1.55 us (mV) |
|---|---|
| none | +2.91 |
| XMH (csg), its wire coupling to hold moved to vss | +0.49 |
| XMFH (vbg), its wire coupling to hold moved to vss | +1.99 |
| XMDH (vbd) | +2.89 |
| all three | +0.10, settled within 100 ns |

The cause is the channel and overlap charge of XMH and XMFH when hold falls, together with about 0.2 fF of extracted wiring from hold to each of csg and vbg. csg drops by 0.39 to 0.61 mV against csr and vbg by 0.47 to 0.62 mV against stack (extracted, four corners, now printed by the cal bench as csg_step_mv and vbg_step_mv). Each step then decays through its filter, csg through XRB in about 200 ns and vbg through XRF in about 1.6 us, and the common-source device turns csg into about 4 mV per mV at the output. XMDH leaves 1 mV on vbd, but vbd moves every unit together and the output does not see it. The half unit and the comparator clock stopping together move the output by 0.1 mV, settled within 100 ns of done, and the vbp bypass leaves a step of only -0.01 to -0.03 mV on vbp (vbp_step_mv).

The fix belongs in the balun, and it is now drawn (section "Noise", hold charge dummies). An inverter of two devices gives the complement of hold, and a dummy nfet on each held node, with drain and source tied to it and its gate on the complement, takes the charge back at the release. It was tried on copies of the cal runs of the filtered circuit, with the balun's netlist edited there:

| Netlist | Dummies on csg, vbg (W um, L 0.15) | Change from + 30 ns to + 1 us (mV), tt, ss_hot, ss_cold, ff_cold | csg step (mV) | vbg step (mV) |
|---|---|---|---|---|
| schematic | none | +1.26, +1.45, +0.45, +1.26 | -0.27 to -0.43 | -0.35 to -0.48 |
| schematic | 0.8, 0.42 | -0.18, -0.04, -0.12, -0.07 | 0.00 to +0.06 | -0.07 |
| extracted | none | +1.86, +2.05, +0.67, +1.84 | -0.39 to -0.61 | -0.47 to -0.62 |
| extracted | 1.2, 0.7 | -0.34, -0.22, -0.16, -0.23 | +0.04 to +0.09 | 0.00 to +0.02 |

The final codes and calibration times did not change. The extracted core needs wider dummies than the schematic because of the wire coupling from hold, so the drawn sizes must be set from csg_step_mv and vbg_step_mv on the new extraction, where the complement's own wiring adds to the dummies. Running the complement beside hold near csg and vbg would cancel the wire coupling as well. Until then the rows read the larger of the two residues.

### Run time of the calibration benches
At the released 100 ps largest step the extra microsecond took cal from 36 to 102 s at tt. A largest step of 300 ps gives the same codes, and residues within 0.01 mV of the 100 ps runs, at the four corners for both benches. Run side by side under the same load at ss_hot, cal took 46.8 s against 46.1 s for the released bench, and cal_low 72.6 s against 82.2 s, so the longer benches add no CI time.


Once the hold charge dummies had settled the residue (section "Noise"), cal_low's second reading moved from 1 us to 300 ns after done and its read-back from 1060 to 395 ns after done, which shortens each run by about a third (the four corners without mismatch in 65 s on 8 cores, against 70 s for tt alone before). The second reading still follows csg's 200 ns settling through XRB, and cal keeps the whole microsecond. Without mismatch cal_low gives 1.28, 1.04, 1.87 and 1.87 mV at tt, ss_hot, ss_cold and ff_cold, the earlier reading the larger at every corner, with final codes 10, 13, 10 and 11.
## Noise

The supply fix left the averaged input noise at 10.86 to 11.30 pA/rtHz over the CI corners on the extracted core, against 9.19 before it, and the 10 pA/rtHz stretch row missed at every corner (design review, finding 30). We brought it back to 9.09 to 9.81 pA/rtHz with three changes and held every met row:

- The bleed XMB is degenerated by 1.3 kOhm (XRBS, drawn in aurtide_rgc) and biased from a replica of its own (XMBR and XRBR at 47 uA, a third of its width) on a new line vbb, in place of eight copies of the vbp diode. Its 160 uA then costs the noise of about 4kT/R of its degeneration, 2.5 pA/rtHz with the device's own share at ss_hot, where the undegenerated bleed gave 5.04.
- vbp and vbc are filtered out of the band (section "Bias filters and the residue after done"), and vbb too, at 300 kHz with a bypass on hold.
- XMN3 for the bleed's reference shares the copies' footer, which was widened to W 30 so that the three 50 uA copies each lose 1%.

The project row noise_10pa holds noise.in_avg_pa at 10 pA/rtHz at every corner, and bleed_margin holds the bleed's VSD above its replica's saturation voltage (noise bench, bleed_margin_v, 62 mV at ss_hot).

### Attempts

The worst psrr is taken over the four CI corners at 1, 10 and 100 MHz, in dB per volt of vdd. Runs are `signoff sim signoff/aurtide.toml ac noise psrr loop --corner tt,ss_hot,ss_cold,ff_cold -j 4`, with `--schematic` where the last column says so.

| Change | Noise tt, ss_hot, ss_cold, ff_cold (pA/rtHz) | Worst psrr 1, 10, 100 MHz | Worst PM (deg) | Worst bandwidth (MHz) | Worst zt (dBOhm) | Netlist |
|---|---|---|---|---|---|---|
| Released circuit | 10.86, 11.30, 11.20, 11.28 | -16.4, -21.4, -15.0 | 51.4 | 842.7 | 63.51 | extracted core |
| 1: balun at half current, loads twice as long, bleed halved | 9.30, 9.73, 10.50, 9.74 | -17.6, -19.3, -15.4 | 51.2 | 781.6 | 64.61 | schematic |
| 2: balun at two thirds with loads 1.5 times higher at W 2.85, bleed degenerated at 130 uA, released vbp filter | 9.33, 9.81, 9.83, no value | -15.7, -11.3, -8.5 | not run | 744.4 | 65.56 | extracted core |
| 3: released bleed, vbp and vbc filtered | 10.03, 10.56, 10.53, 10.20 | -20.3, -23.2, -18.5 | 50.9 | not run | not run | extracted core |
| 4: released balun, bleed degenerated at 160 uA with its filter on vdd, vbp and vbc filtered | 9.10, 9.62, 9.81, 9.32 | -14.6, -12.9, -12.7 | 50.4 | 818.0 | 63.17 | extracted core |
| 5: as 4 with a sixth of the bleed's filter on vss, pole at 1.8 MHz | 9.10, 9.61, 9.81, 9.31 | -17.0, -21.2, -16.1 | 50.5 | 817.7 | 63.17 | extracted core |
| 6: as 5 with the pole at 300 kHz and a bypass on hold | 9.09, 9.61, 9.79, 9.29 | -20.3, -21.7, -15.6 | 50.5 | 817.8 | 63.17 | extracted core |
| 7: as 6 with the hold charge dummies (landed) | 9.09, 9.62, 9.81, 9.30 | -20.2, -21.8, -15.9 | 50.5 | 811.3 | 63.16 | extracted core |

Attempt 3 was the bias filters alone on the released bleed. It met psrr_1mhz at every corner but left the noise above 10 pA/rtHz at every corner. Attempt 7 costs 2.6 dB at 100 MHz against it (ff_cold), for 0.7 to 1.0 pA/rtHz less noise. psrr_100mhz stays pending and noise wins, as planned. psrr_1mhz is met at every corner in attempt 7 and leaves the pending list.

### Balun current and loads (attempts 1 and 2, not kept)
Halving the common-gate current freed about 0.15 V of RD's drop, as the plan expected, and the noise fell by 1.2 to 1.6 pA/rtHz on the schematic, but the bandwidth at ss_hot fell to 782 MHz on the schematic. The common-gate current also collapsed at ss_cold, to 29 uA against 94 at tt (operating point of the ac run). vbg is a replica of RD's drop at a fixed current, while RD carries M1's current, which is V_iin/RS less the input and so runs 380 uA at ss_cold against 262 at tt. The replica's node then sat 106 mV above rgc_out at ss_cold against 27 mV at tt, and the common-gate device, at half its width, lost most of its VSG. Narrower loads (W 2.85, a quarter of the body capacitance for the same resistance) and two thirds of the current recovered the schematic's bandwidth to 956 MHz at ss_hot, but on the extracted core the bandwidth was 797 MHz at ss_hot and 744 MHz at ss_cold, under the 800 MHz stretch row, and psrr_10mhz rose to -11.3 dB. That run still had the released vbp filter, its noise run at ff_cold gave NaN for the total (the cause was not looked for), and the balun was not run again with the new filter. The balun was left at its released size. The lever that remains is a vbg replica that follows M1's current, for example a scaled copy of the input stage under the replica's resistor, which this step did not build.

### The bleed's supply compensation (attempts 4 to 6)
With the bleed degenerated and its filter wholly on vdd, psrr_10mhz rose to -12.9 dB at ss_hot and rgc_out followed vdd at 0.956 at 10 MHz against 0.977 before. The undegenerated bleed on vbp had carried more current as vdd rose, which made up for rgc_out falling short of vdd, and a source close to ideal no longer does. The bleed's filter therefore puts about a sixth of its capacitance on vss (XCBS, 0.39 pF), so that vbb follows vdd at about 0.85 and the bleed's current rises with vdd by about 0.1 mA per volt. With the pole at 1.8 MHz, 1 MHz lay below it, where vbb follows the replica (0.93 at 100 kHz), and psrr_1mhz stayed at -17.0 dB at ss_cold. At 300 kHz (XRVB at 200 kOhm) the split holds from 1 MHz up. The split was set from psrr runs at the four corners:

| XCBS (um) | Pole | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 10 | 1.8 MHz | -20.6, -23.9, -24.7 | -16.5, -16.0, -16.2 | -16.6, -14.7, -14.1 | -23.2, -23.4, -29.7 |
| 13.5 | 1.8 MHz | -19.4, -23.9, -18.0 | -17.4, -29.4, -18.1 | -17.0, -21.2, -18.0 | -20.8, -21.8, -16.1 |
| 12 | 300 kHz | -23.0, -29.6, -20.0 | -20.5, -25.9, -18.7 | -19.1, -19.3, -17.2 | -22.9, -25.8, -17.7 |
| 14 | 300 kHz | -21.6, -23.7, -17.4 | -21.5, -31.7, -17.8 | -20.3, -22.1, -18.2 | -21.1, -21.7, -15.6 |

Each cell gives 1, 10 and 100 MHz in dB. The 10 um row at 1.8 MHz was run with vbp's XCVS at 2 um, which changed the figures by under 0.3 dB. XCVS from 5 to 10 um on vbp made every corner worse with the degenerated bleed and was taken out.

### Bleed settling (attempt 6)
The first full cal run with the degenerated bleed missed offset_after_cal at every corner (35.0 mV at ss_hot, sample 8). A trace of the held trim at ss_hot showed vbb still 42 mV above its final value at done and falling with about 120 ns, so the bleed's current, and rgc_out with it, kept moving through the search and for a microsecond after it (the output by -18.9 mV between the two readings). The filter's resistance, 40 kOhm then, sees 2.4 pF of MIM and XMB's gates, and the replica adds its own 8 kOhm. An nfet (XMBH, W 1) now bypasses XRVB while hold is high, as XMPH does for vbp, and the drift fell to the +0.9 to +2.4 mV of the released circuit.

### Hold charge dummies
The release of hold left the trimmed offset moving by about +2 mV over the microsecond after done (section "Bias filters and the residue after done"). A kit inverter (sky130_fd_sc_hd__inv_1) in aurtide_afe gives half_b, the complement of hold, and two nfet dummies in the drawn balun take back the charge of XMH and XMFH: XMHD on csg (W 0.85) and XMFD on vbg (W 0.7), drain and source on the held node, with half_b routed on m2 beside hold along the cell's bottom edge. W 1.2 and 0.7 left csg 0.12 to 0.18 mV above its source at the release, and W 0.85 brought it within 0.05 mV at every corner. XMFD at W 0.5, which would have cancelled vbg's step, leaves its drain and source contacts closer than the m1 spacing to its gate contacts, so it stays at 0.7 and leaves vbg 0.13 to 0.20 mV high. From `signoff sim signoff/aurtide.toml cal --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4` on the extracted core:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Residue at done + 30 ns (mV, signed) | +0.10 | -3.42 | +1.40 | -4.55 |
| Residue at done + 1 us (mV, signed) | -0.03 | -3.51 | +1.42 | -4.58 |
| offset_drift_mv, without the dummies | +2.28 | +2.45 | +0.91 | +2.22 |
| offset_drift_mv | -0.12 | -0.08 | +0.02 | -0.03 |
| csg_step_mv | +0.04 | +0.01 | 0.00 | +0.02 |
| vbg_step_mv | +0.17 | +0.13 | +0.18 | +0.20 |
| Final code | 13 | 14 | 13 | 13 |

With the residue now settled by done + 30 ns, the row's two readings agree within 0.13 mV.
