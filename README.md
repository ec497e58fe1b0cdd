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

From the spec rows of `signoff run signoff/aurtide.toml`, here its clean pass under `--only faults`. Every figure is from the schematic, since no block is drawn yet. Corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 100 C, res and cap high), ss_cold (1.71 V, 0 C, res and cap low) and ff_cold (1.89 V, 0 C, res and cap low).

| Row | Limit | Worst | Corner | Best | Status |
|---|---|---|---|---|---|
| Transimpedance at 100 MHz | at least 60 dBOhm | 60.45 dBOhm | ss_cold | 64.15 | met |
| -3 dB bandwidth | at least 600 MHz | 1091 MHz | ss_hot | 2007 | met, stretch 800 met |
| Input-referred noise, 10 to 600 MHz | at most 15 pA/rtHz | 11.20 pA/rtHz | ff_cold | 9.55 (tt) | met, stretch 10 missed |
| Phase margin of the local loop | at least 45 deg | 61.1 deg | ff_cold | 79.1 | met |
| PRBS-7 bit errors after calibration | 0 | 0 | every corner | 0 | met |
| Eye at 1 Gb/s, 100 uA peak to peak | at least 60 mV | 104.6 mV | ss_cold | 159.7 | met |
| Supply power | at most 20 mW | 3.78 mW | tt | | met |
| Offset after calibration, 10 samples a corner | at most 12 mV | 9.40 mV | tt, sample 5 | 0.02 | met |
| Offset before calibration, 10 samples a corner | quoted | 66.4 mV | | 1.1 | quoted |
| Reset release to done | at most 1000 ns | 545.3 ns | ss_hot | 545.2 | met |
| Trim span | at least 100 mV | 112.4 mV | ss_cold | 123.6 | met |
| Comparator offset sigma, 30 samples | at most 2 mV | 1.62 mV | tt | | met |

The model rows, the logic's bench and flow rows, the drawn core and three of the four planted faults are not built yet, and signoff/pending lists each of them with the rows that are not met.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, Icarus Verilog, Yosys and the sky130A PDK under $PDK_ROOT. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

```
make sim      # whole circuit at tt: calibration, then PRBS-7, with its figures
make check    # what CI runs: pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the checks use, runs `make check` and prints signoff/pending. While working on one block, run one bench at one corner, for example `signoff sim signoff/aurtide.toml comp --corner tt`.

## Documents

- doc/design_review.rst holds the review table of the plan and of later findings, with the run that covers each case.
- doc/design_notes.md keeps each design failure with its cause and fix, and the records of the review runs.
