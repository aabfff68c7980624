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

Every figure below was made by `.ci/run` (`signoff run` on both configurations at once) in a fresh clone of commit a66b00e on this 8-core machine, unless a paragraph names another run. Every row's figure is the same, to the digits given, as in the run of commit 042829a, except the trim entry error at ss_cold and ff_hot. The calibration bench's time step changed in between. The run ended in `SIGNOFF PASS` for the array configuration and `SIGNOFF OPEN` for `signoff/virel.toml`, where `decision_noise` is the only row that failed, and it is listed in `signoff/pending`. Wherever a transistor bench contains the unit array, it simulates its extracted layout (Magic, capacitance only), and the other blocks are schematics. The array configuration extracts the array with wire resistance. The model's figures are computed from block runs of the extracted array at the same corner and sample. The worst value over the samples is given where a row has samples. The corner `hot_low_supply_ff` is ff devices, 1.71 V, 85 C with high resistors. Rows marked open stand in `signoff/pending`. The datasheet's table, written by `make datasheet` from the same run, gives every row with its source.

| Row | Limit | tt | ss_cold | ff_hot | hot_low_supply_ff | Status |
|---|---|---|---|---|---|---|
| Unit-current sigma before trim (`array_dc`, 10 samples) | ≤ 1 % | 0.259 % | | | | met |
| Trim entry error after trim, sixteen units placed two to each code (`calibration`, 2 samples) | ≤ 0.5 % | 0.383 % | 0.371 % | 0.381 % | | met |
| Trim entry error after trim, no unit stressed (`calibration`, own row `trim_error_drawn`, 2 samples) | ≤ 0.5 % | | | | 0.403 % | met |
| Trim codes never used, 16 units placed two to each code (`calibration`, 2 samples) | 0 | 0 | 0 | 0 | | met |
| Settling to 0.1% after a full-scale step (`settling`, and own row `settling_crossing`) | ≤ 5 ns | 2.84 ns | 3.23 ns | 2.72 ns | 4.30 ns | met |
| Output noise, 10 kHz to 6.25 MHz, .noise estimate (`noise`) | ≤ 30 uV | 22.2 uV | 20.8 uV | 22.6 uV | 25.3 uV | met |
| Saturation margin at full scale (`headroom`) | ≥ 0 mV | | 73.8 mV | | | met |
| Switch margin at full scale with `vddd` 20 mV above `vdda` (`headroom`, own row `headroom_crossing`, 3 samples) | ≥ 50 mV | | | | 63.4 mV | met |
| Largest sample error after gain and offset (`function`) | ≤ 0.1 LSB | 0.00033 | 0.00086 | 0.0025 | 0.0058 | met |
| Supply power, -6 dBFS stream at 100 MS/s (`function`) | ≤ 3.5 mW | 1.93 mW | | | | met |
| Supply power at every corner, same stream (`function`, own row `power_corners`) | ≤ 3.0 mW | 1.93 mW | 1.55 mW | 2.83 mW | 2.48 mW | met |
| Output error per switching unit, fitted to the function stream (`function`, own row `stream_transition`) | ±0.0002 LSB | -0.0000087 | -0.0000085 | -0.0000219 | 0.0000321 | met |
| Output error per switching unit, pattern transient of the core (`model`, own row `transition_error`, 4 samples) | ±0.0002 LSB | 0.000106 | -0.000146 | 0.000109 | | met |
| Model SNDR at -6 dBFS with DWA, the nine-vote table and the switching term, two tones (`model`, 4 samples), and its stretch row | ≥ 72 dB, ≥ 75 dB | 76.87 dB | 75.99 dB | 76.02 dB | | not met |
| Model INL against a DC sweep of the transistors (`inl`, 3 samples) | ≤ 0.1 LSB | 0.00055 | 0.00067 | 0.00061 | | met |
| Comparator noise per comparison, .noise estimate (`decision_noise`, own row) | ≤ 0.07 % | 0.079 % | 0.059 % | 0.104 % | | open |
| Wrong decisions one trim step from a threshold (`comparator`, own row) | 0 | 0 | 0 | 0 | | met |
| Trim threshold error (`comparator`, own row) | ≤ 2.25 nA | 0.44 nA | 0.55 nA | 0.46 nA | | met |
| Clock pin to switch crossing (`driver`, own row) | ≤ 0.6 ns | 0.32 ns | 0.41 ns | 0.26 ns | | met |
| Driver outputs lost with the driver clock gated (`driver`, own row) | 0 | 0 | 0 | 0 | | met |
| Failed checks of the sequencer testbench (`logic`, Icarus) | 0 | 0 | | | | met |
| Outputs unknown after reset (`reset`, Icarus) | 0 | 0 | | | | met |
| Routing violations of the sequencer (`flow`, stock OpenROAD flow) | 0 | 0 | | | | met |
| Worst setup slack, ss_100C_1v60 and ff_n40C_1v95 with a 5% derate (`flow`) | ≥ 0 ns | 2.227 ns | | | | met |
| Worst hold slack, same corners (`flow`) | ≥ 0 ns | 0.286 ns | | | | met |

The model's SNDR figures leave out the level term of the switching term (Dynamic error below), which `signoff/pending` lists as `stream_level_term`. The specification's SNDR row is therefore not met: with the level term it misses 72 dB at ff_hot (69.9 dB), and it fails at hot_low_supply_ff, where the level term is 2.5 times that at tt and the model is not run. The calibration bench runs in two ways. At tt, ss_cold and ff_hot, with sixteen units driven into the middle of their codes, it shows every code in use (`trim_error`, `trim_codes`). With no unit stressed, at `hot_low_supply_ff`, it shows units that lie near a threshold (`trim_error_drawn`). The bench breaks its time step four times in the first nanosecond after every latch clock edge. Without the breaks the solver stepped across the regeneration there and decided inputs of a few mV either way, which gave 0.566 % on the second sample (design notes, Wrong latch decisions in the trim of an array as drawn). The planted faults were all caught in the same run: the short cal sink of the trim DAC by `trim_thresholds`, the broken majority vote of the sequencer by `logic_bench`, the outp load drawn at the sense resistors' width by `inl_agreement`, and the unit drain drawn onto `outp` by LVS of the array.

### Dynamic error

A continuous-time DAC delivers the average of each clock period to the band, so every unit that changes state can add an error area to its period. The part whose sign does not follow the direction of the switch is `q` times the number of units that change state, and under DWA that count is an even function of the signal. The `model` bench measures `q` on a 132 ns transient of the whole core (drivers, extracted array, bias and loads) with two patterns of the same static content, the halves 0 to 15 and 16 to 31 swapped every cycle and every fourth cycle. The `function` bench fits the period averages of its own stream (48 samples) with the settled samples of the period and of the one before, the switch count, and the switch count times the previous code's distance from mid-scale, and prints the standard error of `q` and what the fit leaves.

| Figure | tt | ss_cold | ff_hot | hot_low_supply_ff |
|---|---|---|---|---|
| `q`, pattern transient, four mismatch samples (`model`, LSB) | -0.000097 to 0.000106 | -0.000146 to 0.000125 | -0.000057 to 0.000109 | |
| `q`, fitted to the function stream, nominal devices (`function`, LSB) | -0.0000087 | -0.0000085 | -0.0000219 | 0.0000321 |
| standard error of that `q` (LSB) | 0.0000104 | 0.0000142 | 0.0000112 | 0.0000352 |
| level term, `q` change for each LSB above mid-scale (LSB) | -0.000078 | -0.000073 | -0.000102 | -0.000198 |
| residual of the stream fit, rms (LSB), and its share in the band | 0.00034, 4.8 % | 0.00046, 4.6 % | 0.00037, 2.2 % | 0.00115, 4.6 % |

With nominal devices `q` is a few millionths of an LSB. Device mismatch sets it. Each unit's two states leave its switch-source node `com` apart by 0.86 of the switch pair's threshold difference, and every edge carries that charge (about 18 fF times the difference) through the switch that turns on, whichever way the unit switches. The drivers' falling-edge devices add a term of the same size. So `q` is the mean of 32 terms of random sign, and its spread, not the four draws that CI sees at every corner, is what counts. `make dynamic-seeds` runs the model bench on sixteen more draws (seed 7, which CI does not use) at tt and at ss_cold, and prints the sigma of `q` with the 95% upper bound of that estimate (chi-square, 15 degrees of freedom) and the worst `sndr`:

| `make dynamic-seeds` (16 draws a corner) | range of `q` (LSB) | sigma (LSB) | 95% bound of sigma (LSB) | worst `sndr` |
|---|---|---|---|---|
| tt, first gate levels (commit 461a9f7) | -0.000246 to 0.000144 | 0.000127 | 0.000183 | 72.54 dB |
| ss_cold, first gate levels (commit 461a9f7) | -0.000315 to 0.000228 | 0.000175 | 0.000251 | 70.89 dB |
| tt, capped gate levels (commit 042829a, mean 0.000022) | -0.000220 to 0.000192 | 0.000136 | 0.000196 | 73.39 dB |
| ss_cold, capped gate levels (commit 042829a, mean 0.000045) | -0.000289 to 0.000274 | 0.000180 | 0.000259 | 71.60 dB |

Every one of the 64 runs completed. Seed 7 draws the same unit arrays in both records, because the devices that the capped gate levels added sit after the array in the netlist, while the drivers' own draws differ (design notes, Spread of the switching term with the capped gate level). The budget of the Virel architecture (Dynamic error, Mismatch) is a sigma of 0.000065 LSB at the worse corner, so that three sigma stays inside 0.0002 LSB. It is missed at both corners. At ss_cold two draws of the sixteen give a model SNDR under the specification's 72 dB (71.60 and 71.98 dB), eight miss the 75 dB stretch row, and six fall outside the ±0.0002 LSB of `transition_error`. At tt one draw falls outside that bound, and five miss 75 dB. CI's four draws happen to meet both rows at every corner, but over the spread neither row holds at ss_cold. The item stands in `signoff/pending` as `switching_term_spread`, with the sizes that were tried. A larger switch pair is blocked by the room that the switch and the cascode share at the hot, low-supply crossing, and larger pull-downs in the drivers cost settling at ss_cold or at the crossing.

The level term comes from the switches' drain-induced barrier lowering. Above mid-scale `outn` sits higher, so SN's threshold is lower, and it takes the current early and gives it up late in every handover. It was found on a 512-sample stream (`make stream-residual`) as a third harmonic of the tone, and holding `outp` and `outn` at a fixed level removed it, while stiff bias lines left the residual unchanged. The model does not carry it yet. Carried in the loop with each corner's coefficient, on nominal devices, it gives 72.3, 73.0 and 69.9 dB at tt, ss_cold and ff_hot at the tone near 0.1 of the band (a scratch run of the model, not a signoff run), so `stream_level_term` stands in `signoff/pending`.

### Error model

The `model` bench measures each unit's current, the sense path's thresholds and trim levels, the output noise, the decision noise and the switching term on the transistors, then runs 65,536 samples of the loop at -6 dBFS. It adds `q` for every unit that changes state to each output sample. It runs the sample's own array and a stressed array (units 0 to 7 at +2.5% and 8 to 15 at -2.5% of the trim range's centre), because units near 0.25% sigma leave nothing for the table to correct, and two tones, at bin 1433 (near 0.35 of the band) and bin 409 (near 0.1 of the band). `sndr_db` is the worst of both arrays and both tones with the term. The range over the four samples of each corner in the CI run was:

| Model SNDR (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| own array, nine-vote table, with the term | 76.87 to 79.36 | 76.26 to 80.21 | 76.02 to 77.85 |
| own array, nine-vote table, with the term, tone near 0.1 of the band | 77.16 to 79.25 | 75.99 to 79.68 | 76.30 to 77.95 |
| own array, nine-vote table, without the term | 79.23 to 79.48 | 79.95 to 80.63 | 77.99 to 78.43 |
| own array, one-vote table, with the term | 76.93 to 79.08 | 76.36 to 80.29 | 76.07 to 77.85 |
| own array, no table, with the term | 76.96 to 79.41 | 75.96 to 80.56 | 76.19 to 77.94 |
| own array, table reversed, with the term | 75.40 to 77.92 | 74.17 to 78.70 | 76.00 to 77.01 |
| stressed array, nine-vote table, with the term | 77.20 to 79.20 | 76.21 to 80.34 | 76.34 to 77.86 |
| stressed array, nine-vote table, without the term | 79.38 to 79.64 | 80.39 to 80.77 | 78.24 to 78.45 |
| stressed array, no table, with the term | 65.86 to 66.85 | 65.95 to 66.87 | 65.74 to 66.82 |
| stressed array, table reversed, with the term | 59.90 to 60.47 | 60.15 to 60.79 | 59.91 to 60.42 |

Without the switching term, output noise sets the trimmed figure (22.0 to 22.4, 20.7 to 21.3 and 22.7 to 23.0 uV at the three corners). With it, the sample with the largest `q` sets it. The datasheet's spectrum shows the run that sets the row (ss_cold sample 3, `q` -0.000146 LSB). The ideal loop with the NTF of Nonlinearity Correction for Multibit Delta-Sigma DACs (Section III) gives 89.8 dB at -6 dBFS in the model's tests, near that paper's truncation-limited 88.9 dB. The `inl` bench's stressed case (units 0 to 15 at +5% and 16 to 31 at -5%) gave a transistor INL of 0.413 LSB at every corner, and the model differed from the transistors by at most 0.00067 LSB.

### Power

Each driver's switch-gate level is a resistor from `vdda` into a current sink that copies one bias branch, whose 2 uA feed saturates where the thresholds are low, so the level follows the switch threshold while its current stays capped. With a -6 dBFS stream at 100 MS/s the macro draws 1.93 mW at tt, 1.55 mW at ss_cold, 2.83 mW at ff_hot and 2.48 mW at hot_low_supply_ff (`function` bench). The ff_hot figure is 1.47 times the tt figure. The project's row `power_corners` holds every corner to 3.0 mW, 1.5 times the 2.00 mW at tt of the first gate levels. Those were a resistor into three diodes in each driver, and the macro drew 4.52 mW at ff_hot with them (CI run of commit 3a70025).

### Sequencer

The stock flow placed 792 cells (162 flip-flops and two of the kit's clock-gating cells), without tap and fill cells. The flow's power report at tt gives 2.7 uW with the sequencer idle and its clocks gated, which is its share of the power row. During a trim, at the tool's default activity, the sequencer draws 1.99 mW.

### Array configuration

`signoff/virel_array.toml` ended in `SIGNOFF PASS` in the same run: DRC clean in the kit's KLayout deck and in Magic's full rules, an LVS match, the planted layout fault caught by LVS, and these rows on the extracted array alone, with wire resistance. The unit_sigma row runs on the extracted array in `signoff/virel.toml` only.

| Row of the array (extracted with wire resistance) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Internal capacitance on `outp` and `outn`, worst code (`array_cap`) | ≤ 160 fF | 106.8 fF | 106.2 fF | 120.7 fF |
| Difference between `outp` and `outn` (`array_cap`) | ≤ 5 % | 0.43 % | 0.29 % | 0.45 % |
| Internal capacitance on `cal` (`array_cap`) | ≤ 140 fF | 65.5 fF | 69.1 fF | 61.9 fF |
| Largest capacitance from a gate line to another unit's `com` or `mid` (`gate_coupling`, own row) | ≤ 0.02 fF | 0.0058 fF | | |
| Largest systematic deviation of a unit's current from the mean, no mismatch (`unit_profile`, own row) | ≤ 0.05 % | 0.0168 % | 0.0161 % | 0.0180 % |

`unit_profile` reads every unit's current from one operating point of the resistive extraction, as the drop across the unit's first Rs segment, which is the same device in every unit. At tt it took 29 CPU-seconds by hand and read 0.0168 % against 0.0167 % from the 32-point DC sweep that it replaced. Extraction gives 24.0 fF of wiring on `outp`, 24.4 fF on `outn`, 22.8 fF on `cal` and 2.8 to 3.0 fF on each cell's `com` (read from the extracted netlist of commit 8f68c34, and the layout has not changed since), against the budgets of the Virel architecture (Layout of the core) of 160 fF, 160 fF, 140 fF and the schematic's 4 fF. The gate-coupling row runs at tt only, because the extracted wires carry no corner.

`make crossings` and `make calibration-seeds` last ran at commit 832b9d8, before the switch-gate levels, the shorter Rs and the shielded layout, and have not been run on the present circuits. Then, every crossing met its row, and the trim entry error was 0.309 to 0.402 % on eight samples of four more seeds.

### CPU time

The whole of `.ci/run` took 49.3 minutes of wall time (2,955 s) and 276.3 CPU-minutes (16,579 s of user and system time) in the run of commit a66b00e on this 8-core machine, with nothing else running. That is over both the 30 minutes that CI aims at and the 120 CPU-minutes of the Virel architecture (Budgets, CI time), so `ci_cpu_time` stands in `signoff/pending`. At the same CPU time a machine of two cores would need about 138 minutes, over two hours. CI was not run on two cores. The same simulations take less CPU time by hand with fewer of them at once (a function run at tt took 222 CPU-seconds by hand against 453 to 464 s of wall time a run in CI), so the figure on two cores may be lower.

Both configurations run at once, eight simulations for `signoff/virel.toml` and two for the array. The ledger of the run gives each bench's runs. The wall time of a run is the span of its run folder's files, from the deck to the last output, and for the calibration bench the CPU time that ngspice reported is given too.

| Bench (configuration) | Runs | Wall time a run (s) | CPU time a run (s) |
|---|---|---|---|
| `calibration`, sixteen units stressed | 6 | 1,242 to 1,359 | 1,231 to 1,346 of transient analysis |
| `calibration`, no unit stressed (`hot_low_supply_ff`) | 2 | 1,081 and 1,083 | 1,071 and 1,074 of transient analysis |
| `model` | 12 | 179 to 246 | |
| `function` | 4 | 453 to 464 | |
| `settling` | 4 | 214 to 231 | |
| `flow` | 1 | 214 | |
| `driver` | 3 | 86 to 105 | |
| `comparator` | 3 | 55 to 57 | |
| `inl` | 9 | 29 to 51 | |
| `noise` | 4 | 40 to 49 | |
| `array_dc` | 10 | 19 to 51 | |
| `decision_noise` | 3 | 7 | |
| `headroom` | 4 | 4 to 7 | |
| `logic`, `reset` | 2 | under 1 | |
| planted faults (`signoff/virel.toml`) | 3 | 168 for the three | |
| `array_cap` (array) | 3 | 105 to 269 | |
| `unit_profile` (array) | 3 | 38 to 70 | |
| `gate_coupling`, DRC, LVS, extraction, planted fault (array) | 5 | 0 to 24 | |

The spec check of `signoff/virel.toml` took 2,775 s and its planted faults 168 s, and the array configuration's spec check took 415 s beside them. The eight calibration runs are 59 % of all the CPU time. signoff started the two runs with no unit stressed last, 1,685 s into the spec check, after the six stressed runs had ended, so they set its end at 2,770 s. The stressed runs took 1,245 to 1,293 CPU-seconds of transient analysis in the run of commit 042829a, with 2,086 s and 247.2 CPU-minutes for the whole of CI, and the earlier runs took 186.8 and 175.4 CPU-minutes and 36.5 and 35.2 minutes (commits 3a70025 and 8f68c34, one configuration after the other, `unit_profile` as a DC sweep). The calibration bench's `minutes` stays at 40.

## Setting up and running

You need the machine's sign-off command `signoff`, which is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. You also need ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog 13, GNU make, Python 3.11 with NumPy, pytest and gdstk (installed by make), KLayout, Magic and Netgen for sign-off, OpenROAD, Yosys and OpenSTA with OpenROAD-flow-scripts in `$FLOW_HOME` for the sequencer's flow, and the sky130A kit under `$PDK_ROOT`.

Two commands set up and check a fresh machine:

| Command | What it does |
|---|---|
| `make` | installs the Python packages that it needs, builds the sequencer for co-simulation, runs the function and calibration benches at tt and prints their rows with their figures; the calibration run reports each sizing window, each search step and each trimmed unit while it runs (about 20 minutes, the sum of one hand run of each bench on this machine) |
| `make test` | installs the same packages, runs the unit tests of the measurements, the stimulus and the array placement, draws the array, then `signoff run` on `signoff/virel_array.toml` and on `signoff/virel.toml`, every row at every corner (this is what `.ci/run` calls) |

Other targets are `make layout` (draws the unit array into `build/layout/`), `make layout-picture` (redraws `doc/unit_array_layout.png`), `make flow` (the sequencer through the stock OpenROAD flow in `build/flow/`), `make plots` (installs matplotlib and redraws the datasheet's plots from the last `make signoff`), `make datasheet` (the plots and the datasheet's results table `doc/results.rst`), `make calibration-seeds` (calibration at tt on four more seeds), `make sizing` (device tables), `make stimulus` (regenerates the committed code stream in `tests/cases/`), `make crossings` (the block benches at crossings of the specification's ranges, outside CI), `make dynamic-seeds` (the model bench on sixteen mismatch draws of seed 7 at tt and ss_cold, with the spread of `q`, about 12 minutes on 8 cores), `make stream-residual` (a 512-sample function stream at tt with the bias lines and two gate levels probed) and `make calibration-nine` (one trim with nine votes a bit at tt, on both samples of the trim rows). Its only run so far met both trim rows on the schematic (entry error 0.460% and 0.392%, every code used) and took about 28 minutes a sample.

## Open items

Every limit that is not met yet, and every part that is not built yet, is listed with its reason in `signoff/pending`, which `.ci/run` prints before the tests, and `signoff run` prints the reason beside every listed row that fails. The design notes are in `doc/design_notes.rst`, the review of the architecture in `doc/design_review.rst` and the datasheet in `doc/datasheet.rst`.
