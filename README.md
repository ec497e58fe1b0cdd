# Aurtide

Aurtide is the receiver front end of a 1 Gb/s optical lane in SKY130. It turns a photodiode current into a differential voltage for a limiting amplifier, with a regulated-cascode input whose auxiliary amplifier is itself a cascode, a common-gate plus common-source active balun and a source-follower buffer. At start-up a StrongARM comparator and a successive-approximation search in SystemVerilog set a 5-bit trim DAC that nulls the output offset, with the lane's 50 uA average photocurrent held at the input.

```
          vdd (photodiode cathode)
           |
   0.35 pF || 10 kOhm, photocurrent
           |
  iin -----+--> [rgc + aux] --rgc_out--> [balun CG+CS] --bp/bn--> [buffer SF] --> outp/outn
                 M1 lvt CG      ^                          ^          |        100 fF each (LA)
                 cascode aux    |                          |          v
                                |                 [trim DAC 5 bit] [comparator] <-- cmp_clk
                        [bias] -+-- all blocks          ^ code, half    | q
  ibias (50 uA), en, span ------'                       |               v
  clk (50 MHz), rst_n, en ------------------------> [search logic, SystemVerilog] --> done, trim[4:0]
```

Every block is a transistor-level subcircuit in spice/, one block a file, and spice/aurtide_afe.spice wires them with kit standard cells at the digital boundaries. The search logic is rtl/aurtide_cal.sv. The benches in benches/ are plain ngspice decks, and the cal and chain benches run the logic's RTL inside ngspice through d_cosim (Icarus).

## Results

From `signoff run signoff/aurtide.toml` (SIGNOFF OPEN: every row is met but the supply-rejection row psrr_100mhz, which stands on the pending list) and `signoff run signoff/core.toml` (SIGNOFF PASS) in a timed `.ci/run` on a clean clone of the final circuit with an empty HOME, 8 cores, 21 min 48 s (144 CPU min on this host, where the released benches run as long). The regulated cascode, its auxiliary amplifier and the balun are simulated from their extracted layout (capacitance only), and the buffer, DAC, comparator and bias from their schematics, so a row is "extracted" where the drawn cells carry its signal. Corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 100 C, res and cap high), ss_cold (1.71 V, 0 C, res and cap low) and ff_cold (1.89 V, 0 C, res and cap low). The datasheet (doc/datasheet.md, section "Electrical characteristics") holds every row at every corner, the model's parameters and the curves.

| Row | Limit | Worst | Corner | From | Status |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 60 dBOhm | 63.16 dBOhm | ss_cold | extracted | met |
| -3 dB bandwidth | at least 600 MHz | 811.3 MHz | ss_cold | extracted | met, stretch 800 met |
| Input-referred noise, 10 to 600 MHz | at most 15 pA/rtHz | 9.81 pA/rtHz | ss_cold | extracted | met, stretch 10 met |
| Phase margin of the local loop | at least 45 deg | 50.5 deg | tt | extracted | met |
| PRBS-7 bit errors after calibration | 0 | 0 | every corner | extracted | met |
| Eye at 1 Gb/s, 100 uA peak to peak | at least 60 mV | 142.1 mV | ss_cold | extracted | met |
| Supply power | at most 20 mW | 3.88 mW | tt | extracted | met |
| Offset after calibration, 10 samples a corner | at most 12 mV | 6.56 mV | tt, sample 7 | extracted | met |
| Offset before calibration, 10 samples a corner | quoted | 50.8 mV | tt, sample 3 | extracted | quoted |
| Reset release to done | at most 1000 ns | 545.3 ns | ss_cold | extracted | met |
| Trim span | at least 100 mV | 120.4 mV | ss_cold | extracted | met |
| Comparator offset sigma, 30 samples | at most 2 mV | 1.12 mV | tt | schematic | met |
| Model bandwidth error | at most 10% | 1.57% | ss_hot | model against extracted | met |
| Model PRBS-15 eye, noiseless | at least 60 mV | 117.7 mV | ss_cold | model | met |
| Logic testbench and reset test failures | 0 | 0 | | RTL, Icarus | met |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.108 ns (hold, fast) | | routed netlist | met |
| Route violations | 0 | 0 | | routed netlist | met |

The offset after calibration is the larger of two readings, 30 ns and 1 us after done, since the trimmed offset must hold once the search has stopped.

The project adds rows of its own, met at every corner: balun balance |v(bn)/v(bp)| at 100 MHz between 0.8 and 1.25 (0.834 to 1.008), iin at most 50 mV above vdd with en low and 100 uA of light (37.3 mV), supply current with en low at most 60 uA (51.2 uA, the 50 uA reference included), the comparator's offset without mismatch within 2.5 mV (+0.19 mV), its latch never with both outputs high (0 ps) and deciding 1 mV within 2000 ps (1591 ps, ss_cold), the whole circuit's decision threshold within 1 mV of zero (+0.02 to +0.10 mV) at a resolution of 0.5 mV or better (0.44 mV), and:

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Averaged input noise, noise_10pa | at most 10 pA/rtHz | 9.81 pA/rtHz | ss_cold | met |
| Bleed's VSD less its saturation voltage, bleed_margin | at least 0 V | 0.062 V | ss_hot | met |
| Supply rejection at 1 MHz, psrr_1mhz | at most -20 dB | -20.2 dB | ss_cold | met |
| Supply rejection at 10 MHz, psrr_10mhz | at most -20 dB | -21.8 dB | ss_cold | met |
| Supply rejection at 100 MHz, psrr_100mhz | at most -20 dB | -15.9 dB | ff_cold | pending |
| Supply rejection at 1 GHz, psrr_1ghz | quoted | +1.6 dB | ss_hot | quoted |
| Output per volt of vss alone, ground_1mhz to ground_1ghz | quoted | -11.9, -10.5, -4.2, +10.9 dB | ss_hot, 1 GHz at tt | quoted |
| Output per volt of vdd and vss together, rails_1mhz to rails_1ghz | quoted | -11.6, -10.7, -3.3, +11.5 dB | ss_hot, 1 GHz at tt | quoted |
| Comparator memory of its last decision, comparator_memory | at most 0.1 mV | 0.031 mV | ss_hot | met |
| Model's low-frequency corner against the transistors', model_low_corner | at most 10% | 0.91% | ss_hot | met |
| PRBS-15 window with the runs of 15 ones and 14 zeros, runs_eye, runs_errors | at least 60 mV, 0 errors | 121.8 mV, 0 | ss_cold | met |
| Trim span with span low, trim_span_low | at least 50 mV | 63.7 mV | ss_cold | met |
| Offset after calibration with span low, offset_after_cal_low | at most 12 mV | 3.93 mV | ff_cold, sample 7 | met |
| 1.25 Gb/s, rate_eye, rate_function | at least 60 mV, 0 errors | 141.6 mV, 0 | ss_cold | met |
| M1's lowest current during data at 1.25 Gb/s, rate_m1_ones | quoted | 123.7 uA | ss_hot | quoted |
| Wake-up from en, wake_time, wake_eye, wake_function | at most 1000 ns, at least 60 mV, 0 errors | 550.3 ns, 141.4 mV, 0 | ss_cold | met |

The noise is back under the specification's 10 pA/rtHz stretch level at every corner (9.09 to 9.81 pA/rtHz, from 10.86 to 11.30 before this step), and a project row now holds it there. The bleed that supplies part of M1's current is degenerated and biased from its own filtered replica, and the bias lines of the input stage are filtered below the band; the design notes (section "Noise") give each attempt with its figures. Supply rejection is the differential output per volt of vdd with the photodiode cathode on a clean supply, on the extracted core. psrr_100mhz still misses at every corner, by 2 to 4 dB; the pending list and the design notes give what limits it. The ground rows move the IP's vss against the photodiode's return, and the datasheet states where the cathode must return. Data rate and input range are swept outside CI by `make modes` (doc/modes.md): it was not run again in this step; the rate bench at 125 uA average passes at ss_hot and ss_cold with 0 errors.

The drawn core and the trim DAC pass `signoff run signoff/core.toml`: zero DRC errors, LVS matched on the four cells, phase margin on the extracted core and the DAC's bit-4 step (dac_bit4_step) at every corner. The six planted faults are caught: rgc_load_short by model_eye, search_sense by logic_bench, vbg_filter_to_vss by psrr_10mhz, and in the drawn configuration balun_load_open and dac_unit_open by LVS and dac_msb_weight by dac_bit4_step.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, OpenVAF, Icarus Verilog, Yosys, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, and the sky130A PDK under $PDK_ROOT. Python needs NumPy, pytest and Matplotlib. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending).

```
make sim        # whole circuit at tt: calibration, then PRBS-7, with its figures and plots in build/sim
make check      # what CI runs: pytest, the builds, then signoff run on every configuration in signoff/
make datasheet  # doc/datasheet.md and its plots, from a signoff run that is made again when a source is newer
make layout     # the drawn core's GDS in build/layout, and doc/core_layout.png
make model      # the Verilog-A model, compiled by OpenVAF to build/model
make logic      # the search logic's self-checking testbench and reset test in Icarus
make flow       # the search logic through the stock OpenROAD flow on sky130_fd_sc_hd
make crossings  # each block's shortest bench at the crossings, outside CI, writes doc/crossings.md
make modes      # data rate 1.0 to 2.0 Gb/s and input 50 to 150 uA at the four corners, outside CI, writes doc/modes.md
```

`.ci/run` installs what the checks use, runs `make check` and prints signoff/pending. While working on one block, run one bench at one corner, for example `signoff sim signoff/aurtide.toml comp --corner tt`.

## Documents

- doc/design_review.rst holds the review table of the plan and of later findings, with the run that covers each case.
- doc/design_notes.md keeps each design failure with its cause and fix, the drawn core, and the records of the review runs.
- doc/core_layout.png shows the drawn core. It is generated by `make layout` (layout/render.py).
- doc/crossings.md is generated by `make crossings` and holds every row at the crossings of process, supply, temperature and passives.
- doc/modes.md is generated by `make modes` (tools/modes_report.py) and holds the data-rate and input-range sweeps, failures included.
- doc/datasheet.md is generated by `make datasheet` (tools/datasheet.py, tools/datasheet.md.in and tools/plots.py), with its PNG plots in doc/.
