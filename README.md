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

Every block is drawn: layout/core.tcl (input stage, auxiliary amplifier, balun), dac.tcl, bias.tcl, buffer.tcl and comp.tcl draw the leaves on the PDK's device generators, and layout/afe.tcl assembles the top cell aurtide_afe from them and the kit's standard cells. `make abstract` writes its LEF. signoff/aurtide.toml simulates every whole-circuit row on the flat extraction of the drawn top (capacitance only), the loop bench on the drawn core and the comparator bench on the drawn comparator. Corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 100 C, res and cap high), ss_cold (1.71 V, 0 C, res and cap low) and ff_cold (1.89 V, 0 C, res and cap low).

The figures below, and doc/datasheet.md (written by `make datasheet` from that run), come from a timed `.ci/run` on a clean clone, with an empty HOME and 8 cores, of the commit just before these documents were written from it (the two differ in documents alone). It took 11 min 44 s; an earlier clean-clone run of the same benches took 40 min 1 s on a slower host. `signoff run signoff/afe.toml` gave SIGNOFF PASS (DRC, LVS of the flat top, the LEF check and top_zt_100mhz at every corner), `signoff run signoff/aurtide.toml` gave SIGNOFF OPEN with only the three pending rows below failing, and `signoff run signoff/core.toml` gave SIGNOFF PASS. `make sim` then took 60 s in the same clone (chain at tt: 0 bit errors, 217.5 mV eye, 3.89 mW).

| Row | Limit | Worst on the extracted top | Corner | Status |
|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 60 dBOhm | 63.26 dBOhm | ss_cold | met |
| -3 dB bandwidth | at least 600 MHz | 703.7 MHz | ss_cold | met, stretch 800 missed at ss_hot and ss_cold |
| Input-referred noise, 10 to 600 MHz | at most 15 pA/rtHz | 9.86 pA/rtHz | ss_cold | met, stretch 10 met |
| Phase margin of the local loop (drawn core) | at least 45 deg | 49.6 deg | tt | met |
| PRBS-7 bit errors after calibration | 0 | 0 | every corner | met |
| Eye at 1 Gb/s, 100 uA peak to peak | at least 60 mV | 143.6 mV | ss_cold | met |
| Supply power | at most 20 mW | 3.89 mW | tt | met |
| Offset after calibration, 10 samples a corner | at most 12 mV | 8.16 mV | ff_cold, sample 3 | met |
| Reset release to done | at most 1000 ns | 545.3 ns | ss_hot | met |
| Trim span | at least 100 mV | 117.9 mV | ss_cold | met |
| Comparator offset sigma, 30 samples | at most 2 mV | 1.26 mV | tt | met |
| Model bandwidth error | at most 10% | 1.50% | ss_cold | met |
| Model PRBS-15 eye, noiseless | at least 60 mV | 119.5 mV | ss_cold | met |
| Logic testbench, slack and route violations | 0 failures, slack at least 0 | 0, 0.108 ns (hold, fast) | | met |

Project rows on the extracted top: comparator decision at 1 mV 1747 ps at ss_cold (at most 2000), comparator memory 0.089 mV at ss_hot (at most 0.1), noise_10pa 9.86 pA/rtHz, bleed_margin 0.047 V at ss_hot, runs, rate and wake rows met. Three rows stand on the pending list: psrr_100mhz (-15.4 to -16.9 dB), psrr_1mhz (-19.87 dB at ss_cold, 0.13 dB short) and decision_threshold (-1.18 to -1.88 mV against 1 mV, while the comparator alone decides within 0.21 mV). The design notes (section "Drawn top") give every row's worst corner against the released figures, the parasitics found and what was mended. Data rate and input range (`make modes`) and the crossings (`make crossings`) were not run on the drawn top.

The offset row holds at the temperature and supply at which calibration ran. The code is then held while the offset moves with temperature and vdd, so calibration is run again (en low, then high) after they move. Release rst_n, or raise en, only once vdd is steady within its range and the front end has settled, as the benches do: with both tied to a supply that is still ramping, the search starts before the front end settles and misses the 12 mV row at ss_cold (datasheet, section Calibration).

Planted faults, in the timed run: balun_load_open and dac_unit_open are caught by LVS and dac_msb_weight by dac_bit4_step in signoff/core.toml, and rgc_load_short by model_eye, search_sense by logic_bench and vbg_filter_to_vss by psrr_10mhz in signoff/aurtide.toml.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, OpenVAF, Icarus Verilog, Yosys, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, and the sky130A PDK under $PDK_ROOT. Python needs NumPy, pytest and Matplotlib. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending).

```
make sim        # whole circuit at tt: calibration, then PRBS-7, with its figures and plots in build/sim
make check      # what CI runs: pytest, the builds, then signoff run on every configuration in signoff/
make datasheet  # doc/datasheet.md and its plots, from a signoff run that is made again when a source is newer
make layout     # every cell's GDS in build/layout, and doc/afe_layout.png of the drawn top
make abstract   # the drawn top's LEF, build/lef/aurtide_afe.lef, written by Magic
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
- doc/afe_layout.png shows the drawn top. It is generated by `make layout` (layout/render.py).
- doc/crossings.md is generated by `make crossings` and holds every row at the crossings of process, supply, temperature and passives.
- doc/modes.md is generated by `make modes` (tools/modes_report.py) and holds the data-rate and input-range sweeps, failures included.
- doc/datasheet.md is generated by `make datasheet` (tools/datasheet.py, tools/datasheet.md.in and tools/plots.py), with its PNG plots in doc/.
