# Virel

Virel is a 5-bit current-steering DAC macro with production trim, on SKY130. It is the analog back end of a fourth-order error-feedback delta-sigma DAC: 32 thermometer-selected units of 20 uA are steered into two 1 kOhm res_high_po loads at 100 MS/s, so full scale is ±0.64 V differential into 0.3 pF per side. A 33rd unit is the reference. On `cal_start` the trim sequencer parks one unit at a time on a 20 kOhm sense load, compares it with the reference unit plus a 3-bit trim DAC through a preamplifier and a StrongARM latch, resolves a 3-bit code by successive approximation and shifts the 32 codes out. The front end subtracts the table inside its modulator loop and applies data-weighted averaging, so the loop shapes the known unit errors and DWA shapes the residue.

```
            d[31:0]  clk                                   vdda
               |      |                                  1k |  | 1k
          +----v------v-----+   gp gn gc   +-----------+    |  |
          | switch_driver   |=============>| unit_array|--outp--outn--> 0.3 pF each
          |  x33, clock gate|              | 32 + ref  |--cal--+   +--ref
          +--------^--------+              +-----^-----+       |   |
                   | uut[31:0]                   | vbn vbc     | 20k sense loads
  cal_start  +-----+------+  trim[2:0]  +--------+---+   +-----v---v---------+
  rst_n ---->| trim       |------------>| trim_dac   |-->| preamp + StrongARM |
  table_data<| sequencer  |<------------+------------+   +---------+---------+
             | (SV)       |<--------------------- cmp_out ---------+
             +------------+ cal_en, cmp_clk       bias_mirror <-- ibias (20 uA)
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, sized from the gm/ID and delay tables that `make sizing` writes into `build/sizing/`. The sequencer is synthesisable SystemVerilog in `rtl/`, and the benches co-simulate it with the transistors through ngspice's `d_cosim` and Icarus. The benches are plain ngspice decks in `benches/`, and their post-processing and the stimulus generator are in the Python package `virel/`.

## Results

Every figure below was made by `.ci/run` (`signoff run` on both configurations) in a fresh clone of commit 3a70025 on this 8-core machine. That run ended in `SIGNOFF PASS` for the array configuration and `SIGNOFF FAIL` for `signoff/virel.toml`, only because `transition_error` was not yet listed in `signoff/pending`. Commit 8f68c34 lists it and changes nothing else that CI reads, and its own `.ci/run` in a fresh clone gave the same figures to the last digit, `SIGNOFF PASS` for the array configuration and `SIGNOFF OPEN` for `signoff/virel.toml`, with `decision_noise` and `transition_error` open. Wherever a transistor bench contains the unit array, it simulates its extracted layout (Magic, capacitance only), and the other blocks are schematics. The array configuration extracts the array with wire resistance. The model's figures are computed from block runs of the extracted array at the same corner and sample. The worst value over the samples is given where a row has samples. The corner `hot_low_supply_ff` is ff devices, 1.71 V, 85 C with high resistors. Rows marked open stand in `signoff/pending`. The datasheet's table, written by `make datasheet` from the same run, gives every row with its source.

| Row | Limit | tt | ss_cold | ff_hot | hot_low_supply_ff | Status |
|---|---|---|---|---|---|---|
| Unit-current sigma before trim (`array_dc`, 10 samples) | ≤ 1 % | 0.259 % | | | | met |
| Trim entry error after trim (`calibration`, 2 samples) | ≤ 0.5 % | 0.421 % | 0.390 % | 0.454 % | | met |
| Trim codes never used, 16 units placed two to each code (`calibration`, 2 samples) | 0 | 0 | 0 | 0 | | met |
| Settling to 0.1% after a full-scale step (`settling`, and own row `settling_crossing`) | ≤ 5 ns | 2.74 ns | 3.25 ns | 1.87 ns | 2.44 ns | met |
| Output noise, 10 kHz to 6.25 MHz, .noise estimate (`noise`) | ≤ 30 uV | 22.2 uV | 20.8 uV | 22.6 uV | 25.3 uV | met |
| Saturation margin at full scale (`headroom`) | ≥ 0 mV | | 73.8 mV | | | met |
| Switch margin at full scale with `vddd` 20 mV above `vdda` (`headroom`, own row `headroom_crossing`, 3 samples) | ≥ 50 mV | | | | 70.2 mV | met |
| Largest sample error after gain and offset (`function`) | ≤ 0.1 LSB | 0.00046 | 0.00094 | 0.0026 | 0.0036 | met |
| Supply power, -6 dBFS stream at 100 MS/s (`function`) | ≤ 3.5 mW | 2.00 mW | | | | met |
| Output error per switching unit, fitted to the function stream (`function`, own row `stream_transition`) | ±0.0002 LSB | -0.000027 | -0.000033 | -0.000169 | -0.000198 | met |
| Output error per switching unit, pattern transient of the core (`model`, own row `transition_error`, 4 samples) | ±0.0002 LSB | 0.000220 | 0.000245 | 0.000196 | | open |
| Model SNDR at -6 dBFS with DWA, the nine-vote table and the switching term, two tones (`model`, 4 samples), and its stretch row | ≥ 72 dB, ≥ 75 dB | 73.2 dB | 72.7 dB | 73.5 dB | | met, stretch missed |
| Model INL against a DC sweep of the transistors (`inl`, 3 samples) | ≤ 0.1 LSB | 0.00055 | 0.00067 | 0.00061 | | met |
| Comparator noise per comparison, .noise estimate (`decision_noise`, own row) | ≤ 0.07 % | 0.079 % | 0.059 % | 0.104 % | | open |
| Wrong decisions one trim step from a threshold (`comparator`, own row) | 0 | 0 | 0 | 0 | | met |
| Trim threshold error (`comparator`, own row) | ≤ 2.25 nA | 0.44 nA | 0.55 nA | 0.46 nA | | met |
| Clock pin to switch crossing (`driver`, own row) | ≤ 0.6 ns | 0.31 ns | 0.40 ns | 0.26 ns | | met |
| Driver outputs lost with the driver clock gated (`driver`, own row) | 0 | 0 | 0 | 0 | | met |
| Failed checks of the sequencer testbench (`logic`, Icarus) | 0 | 0 | | | | met |
| Outputs unknown after reset (`reset`, Icarus) | 0 | 0 | | | | met |
| Routing violations of the sequencer (`flow`, stock OpenROAD flow) | 0 | 0 | | | | met |
| Worst setup slack, ss_100C_1v60 and ff_n40C_1v95 with a 5% derate (`flow`) | ≥ 0 ns | 2.227 ns | | | | met |
| Worst hold slack, same corners (`flow`) | ≥ 0 ns | 0.286 ns | | | | met |

The planted faults were all caught in the same run: the short cal sink of the trim DAC by `trim_thresholds`, the broken majority vote of the sequencer by `logic_bench`, the outp load drawn at the sense resistors' width by `inl_agreement`, and the unit drain drawn onto `outp` by LVS of the array.

### Dynamic error

A continuous-time DAC delivers the average of each clock period to the band, so every unit that changes state can add an error area to its period. The part whose sign does not follow the direction of the switch is `q` times the number of units that change state, and under DWA that count is an even function of the signal. The `model` bench measures `q` on a 132 ns transient of the whole core (drivers, extracted array, bias and loads) with two patterns of the same static content, the halves 0 to 15 and 16 to 31 swapped every cycle and every fourth cycle. The `function` bench fits the period averages of its own stream with the code, the previous code and the count, and holds the fitted `q` at its four corners.

| `q` (LSB a switching unit) | tt | ss_cold | ff_hot | hot_low_supply_ff |
|---|---|---|---|---|
| pattern transient, four mismatch samples (`model`) | 0.000044 to 0.000220 | 0.000121 to 0.000245 | 0.000002 to 0.000196 | |
| function stream, nominal devices (`function`) | -0.000027 | -0.000033 | -0.000169 | -0.000198 |

On nominal devices the pattern transient gives -0.000006 LSB at tt (`signoff sim` of `model` with `--samples 0` on the present circuits and layout, before the transient's reltol was tightened to 1e-4), and the first drawn array gave 0.0019 LSB in the function stream. The gate lines now run between grounded shields (largest gate-line capacitance to another unit's `com` or `mid` 0.0058 fF), and the driver's slave latch is written from two inverters of its own, which removed a 3.6 ps skew between the two directions of a switch. Device mismatch still brings a positive `q` on most samples, which misses the project's 0.0002 LSB on two of the twelve model runs. Its mechanism is not found yet, and the row stands in `signoff/pending`.

### Error model

The `model` bench measures each unit's current, the sense path's thresholds and trim levels, the output noise, the decision noise and the switching term on the transistors, then runs 65,536 samples of the loop at -6 dBFS. It adds `q` for every unit that changes state to each output sample. It runs the sample's own array and a stressed array (units 0 to 7 at +2.5% and 8 to 15 at -2.5% of the trim range's centre), because units near 0.25% sigma leave nothing for the table to correct, and two tones, at bin 1433 (near 0.35 of the band) and bin 409 (near 0.1 of the band). `sndr_db` is the worst of both arrays and both tones with the term. The range over the four samples of each corner in the CI run was:

| Model SNDR (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| own array, nine-vote table, with the term | 73.25 to 79.00 | 72.65 to 77.01 | 73.55 to 78.42 |
| own array, nine-vote table, with the term, tone near 0.1 of the band | 73.40 to 78.94 | 72.82 to 76.76 | 73.73 to 78.48 |
| own array, nine-vote table, without the term | 79.23 to 79.48 | 79.95 to 80.63 | 77.99 to 78.43 |
| own array, one-vote table, with the term | 73.28 to 78.95 | 72.65 to 77.24 | 73.58 to 78.40 |
| own array, no table, with the term | 73.29 to 79.11 | 72.82 to 77.30 | 73.66 to 78.45 |
| own array, table reversed, with the term | 73.33 to 77.78 | 72.84 to 76.45 | 73.62 to 77.34 |
| stressed array, nine-vote table, with the term | 73.46 to 79.07 | 72.98 to 77.23 | 73.81 to 78.46 |
| stressed array, nine-vote table, without the term | 79.38 to 79.64 | 80.39 to 80.77 | 78.24 to 78.45 |
| stressed array, no table, with the term | 65.36 to 66.78 | 65.29 to 66.56 | 65.38 to 66.81 |
| stressed array, table reversed, with the term | 59.87 to 60.31 | 59.91 to 60.61 | 59.79 to 60.33 |

Without the switching term, output noise sets the trimmed figure (22.0 to 22.4, 20.7 to 21.3 and 22.7 to 23.0 uV at the three corners). With it, the sample with the largest `q` sets it. The ideal loop with the NTF of Nonlinearity Correction for Multibit Delta-Sigma DACs (Section III) gives 89.8 dB at -6 dBFS in the model's tests, near that paper's truncation-limited 88.9 dB. The `inl` bench's stressed case (units 0 to 15 at +5% and 16 to 31 at -5%) gave a transistor INL of 0.413 LSB at every corner, and the model differed from the transistors by at most 0.00067 LSB.

### Sequencer

The stock flow placed 792 cells (162 flip-flops and two of the kit's clock-gating cells), without tap and fill cells. The flow's power report at tt gives 2.7 uW with the sequencer idle and its clocks gated, which is its share of the power row, so the macro draws 2.00 mW at tt with a -6 dBFS stream. During a trim, at the tool's default activity, the sequencer draws 1.99 mW.

### Array configuration

`signoff/virel_array.toml` ended in `SIGNOFF PASS` in the same run: DRC clean in the kit's KLayout deck and in Magic's full rules, an LVS match, the planted layout fault caught by LVS, and these rows on the extracted array alone, with wire resistance. The unit_sigma row runs on the extracted array in `signoff/virel.toml` only.

| Row of the array (extracted with wire resistance) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Internal capacitance on `outp` and `outn`, worst code (`array_cap`) | ≤ 160 fF | 106.8 fF | 106.2 fF | 120.7 fF |
| Difference between `outp` and `outn` (`array_cap`) | ≤ 5 % | 0.43 % | 0.29 % | 0.45 % |
| Internal capacitance on `cal` (`array_cap`) | ≤ 140 fF | 65.5 fF | 69.1 fF | 61.9 fF |
| Largest capacitance from a gate line to another unit's `com` or `mid` (`gate_coupling`, own row) | ≤ 0.02 fF | 0.0058 fF | | |
| Largest systematic deviation of a unit's current from the mean, no mismatch (`unit_profile`, own row) | ≤ 0.05 % | 0.0167 % | | |

Extraction gives 24.0 fF of wiring on `outp`, 24.4 fF on `outn`, 22.8 fF on `cal` and 2.8 to 3.0 fF on each cell's `com` (read from the extracted netlist of commit 8f68c34), against the budgets of the Virel architecture (Layout of the core) of 160 fF, 160 fF, 140 fF and the schematic's 4 fF. The gate-coupling and profile rows run at tt only, because the extracted wires carry no corner. A run of the same layout with 10% longer Rs segments read 0.0157, 0.0147 and 0.0166 % at tt, ss_cold and ff_hot.

`make crossings` and `make calibration-seeds` last ran at commit 832b9d8, before the switch-gate levels, the shorter Rs and the shielded layout, and have not been run on the present circuits. Then, every crossing met its row, and the trim entry error was 0.309 to 0.402 % on eight samples of four more seeds.

### CPU time

The whole of `.ci/run` took 186.8 CPU-minutes (11,206 s of user and system time) and 36.5 minutes of wall time on this 8-core machine in the run of commit 3a70025, with nothing else running. The run of commit 8f68c34 took 175.4 CPU-minutes (10,522 s) and 35.2 minutes. The two runs before the dynamic error was measured took 134.6 and 143.9 CPU-minutes. Both figures are over the 120 CPU-minutes of the Virel architecture (Budgets, CI time), so the item stands in `signoff/pending`. On a machine of two cores the same work would take at least 88 to 93 minutes of wall time.

The calibration bench takes most of it. Its six runs took 14.4 to 15.2 CPU-minutes each of transient analysis (about 89 in all), against 9.2 to 10.3 by hand before the drivers gained their gate levels. A run simulates 7.6 us of the macro in about 26,800 time points. The model bench's pattern transient took 89 to 118 CPU-seconds in each of its 12 runs, about 25 s of which is loading the netlist. The array configuration took 12.5 minutes of wall time for its rows, most of it the `unit_profile` sweep on the resistive extraction (about 12 CPU-minutes at tt) and `array_cap` at three corners (3 to 4 CPU-minutes each). The `minutes` of the calibration bench stays at 40.

## Setting up and running

You need the machine's sign-off command `signoff`, which is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. You also need ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog 13, GNU make, Python 3.11 with NumPy, pytest and gdstk (installed by make), KLayout, Magic and Netgen for sign-off, OpenROAD, Yosys and OpenSTA with OpenROAD-flow-scripts in `$FLOW_HOME` for the sequencer's flow, and the sky130A kit under `$PDK_ROOT`.

Two commands set up and check a fresh machine:

| Command | What it does |
|---|---|
| `make` | installs the Python packages that it needs, builds the sequencer for co-simulation, runs the function and calibration benches at tt and prints their rows with their figures; the calibration run reports each sizing window, each search step and each trimmed unit while it runs (about 11 minutes) |
| `make test` | installs the same packages, runs the unit tests of the measurements, the stimulus and the array placement, draws the array, then `signoff run` on `signoff/virel_array.toml` and on `signoff/virel.toml`, every row at every corner (this is what `.ci/run` calls) |

Other targets are `make layout` (draws the unit array into `build/layout/`), `make layout-picture` (redraws `doc/unit_array_layout.png`), `make flow` (the sequencer through the stock OpenROAD flow in `build/flow/`), `make plots` (installs matplotlib and redraws the datasheet's plots from the last `make signoff`), `make datasheet` (the plots and the datasheet's results table `doc/results.rst`), `make calibration-seeds` (calibration at tt on four more seeds), `make sizing` (device tables), `make stimulus` (regenerates the committed code stream in `tests/cases/`), `make crossings` (the block benches at crossings of the specification's ranges, outside CI) and `make calibration-nine` (one trim with nine votes a bit at tt, on both samples of the trim rows). Its only run so far met both trim rows on the schematic (entry error 0.460% and 0.392%, every code used) and took about 28 minutes a sample.

## Open items

Every limit that is not met yet, and every part that is not built yet, is listed with its reason in `signoff/pending`, which `signoff run` prints. The design notes are in `doc/design_notes.rst`, the review of the architecture in `doc/design_review.rst` and the datasheet in `doc/datasheet.rst`.
