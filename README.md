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

From `signoff run signoff/aurtide.toml` in a timed CI run on a clean clone (SIGNOFF OPEN, 8 cores). The regulated cascode, its auxiliary amplifier and the balun are simulated from their extracted layout (capacitance only), and the buffer, DAC, comparator and bias from their schematics, so a row is "extracted" where the drawn cells carry its signal. Corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 100 C, res and cap high), ss_cold (1.71 V, 0 C, res and cap low) and ff_cold (1.89 V, 0 C, res and cap low).

| Row | Limit | Worst | Corner | Best | From | Status |
|---|---|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 60 dBOhm | 63.93 dBOhm | ss_cold | 68.76 | extracted | met |
| -3 dB bandwidth | at least 600 MHz | 822.9 MHz | ss_hot | 1305.7 | extracted | met, stretch 800 met |
| Input-referred noise, 10 to 600 MHz | at most 15 pA/rtHz | 8.78 pA/rtHz | ss_hot | 8.15 | extracted | met, stretch 10 met |
| Phase margin of the local loop | at least 45 deg | 62.1 deg | ff_cold | 81.3 | extracted | met |
| PRBS-7 bit errors after calibration | 0 | 0 | every corner | 0 | extracted | met |
| Eye at 1 Gb/s, 100 uA peak to peak | at least 60 mV | 153.2 mV | ss_cold | 263.5 | extracted | met |
| Supply power | at most 20 mW | 3.62 mW | tt | | extracted | met |
| Offset after calibration, 10 samples a corner | at most 12 mV | 8.24 mV | tt, sample 7 | 0.34 | extracted | met |
| Offset before calibration, 10 samples a corner | quoted | 48.0 mV | | 1.2 | extracted | quoted |
| Reset release to done | at most 1000 ns | 545.3 ns | ss_cold | 545.2 | extracted | met |
| Trim span | at least 100 mV | 117.6 mV | ss_cold | 123.6 | extracted | met |
| Comparator offset sigma, 30 samples | at most 2 mV | 1.62 mV | tt | | schematic | met |

The project adds rows of its own, also met at every corner: balun balance |v(bn)/v(bp)| at 100 MHz between 0.8 and 1.25 (0.970 to 1.056, extracted), iin at most 50 mV above vdd with en low and 100 uA of light at 1.71 and 1.89 V (worst 37.3 mV, ss_hot), supply current with en low at most 60 uA (51.0 uA, the 50 uA reference included), and the comparator's offset without mismatch within 2.5 mV (+2.10 mV at ss_cold, schematic).

The drawn core passes `signoff run signoff/core.toml` (SIGNOFF PASS): zero DRC errors, LVS matched on the three cells, phase margin on the extracted core, and the planted fault balun_load_open caught. The model rows, the logic's bench and flow rows and two of the four planted faults are not built yet, and signoff/pending lists each of them with what else is open.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, Icarus Verilog, Yosys and the sky130A PDK under $PDK_ROOT. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

```
make sim        # whole circuit at tt: calibration, then PRBS-7, with its figures
make layout     # the drawn core's GDS in build/layout, and doc/core_layout.png
make check      # what CI runs: pytest, the core's GDS, then signoff run on every configuration in signoff/
make crossings  # each block's shortest bench at the crossings, outside CI, writes doc/crossings.md
```

`.ci/run` installs what the checks use, runs `make check` and prints signoff/pending. While working on one block, run one bench at one corner, for example `signoff sim signoff/aurtide.toml comp --corner tt`.

## Documents

- doc/design_review.rst holds the review table of the plan and of later findings, with the run that covers each case.
- doc/design_notes.md keeps each design failure with its cause and fix, the drawn core, and the records of the review runs.
- doc/core_layout.png shows the drawn core. It is generated by `make layout` (layout/render.py).
- doc/crossings.md is generated by `make crossings` and holds every row at the crossings of process, supply, temperature and passives.
