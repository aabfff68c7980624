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

Every figure below was made by `.ci/run` (`signoff run` on both configurations) in a fresh clone of commit 9cdab8e on this 8-core machine. Wherever a transistor bench contains the unit array, it simulates its extracted layout (Magic, capacitance only), and the other blocks are schematics. The model's figures are computed from block runs of the extracted array at the same corner and sample. The worst value over the samples is given where a row has samples. The corner `hot_low_supply_ff` is ff devices, 1.71 V, 85 C with high resistors. Rows marked open stand in `signoff/pending`. The datasheet's table, written by `make datasheet` from the same run, gives every row with its source.

| Row | Limit | tt | ss_cold | ff_hot | hot_low_supply_ff | Status |
|---|---|---|---|---|---|---|
| Unit-current sigma before trim (`array_dc`, 10 samples) | ≤ 1 % | 0.291 % | | | | met |
| Trim entry error after trim (`calibration`, 2 samples) | ≤ 0.5 % | 0.368 % | 0.368 % | 0.371 % | | met |
| Trim codes never used, 16 units placed two to each code (`calibration`, 2 samples) | 0 | 0 | 0 | 0 | | met |
| Settling to 0.1% after a full-scale step (`settling`, and own row `settling_crossing`) | ≤ 5 ns | 3.05 ns | 3.52 ns | 2.70 ns | 4.29 ns | met |
| Output noise, 10 kHz to 6.25 MHz, .noise estimate (`noise`) | ≤ 30 uV | 20.7 uV | 19.8 uV | 21.1 uV | 24.2 uV | met |
| Saturation margin at full scale (`headroom`) | ≥ 0 mV | | 65.7 mV | | | met |
| Largest sample error after gain and offset (`function`) | ≤ 0.1 LSB | 0.00021 | 0.00078 | 0.00025 | 0.00084 | met |
| Supply power, -6 dBFS stream at 100 MS/s (`function`) | ≤ 3.5 mW | 1.65 mW | | | | met |
| Model SNDR at -6 dBFS with DWA and the nine-vote table (`model`, 4 samples), and its stretch row | ≥ 72 dB, ≥ 75 dB | 79.6 dB | 80.6 dB | 78.6 dB | | met, stretch met |
| Model INL against a DC sweep of the transistors (`inl`, 3 samples) | ≤ 0.1 LSB | 0.00031 | 0.00084 | 0.00022 | | met |
| Comparator noise per comparison, .noise estimate (`decision_noise`, own row) | ≤ 0.07 % | 0.079 % | 0.059 % | 0.104 % | | open |
| Wrong decisions one trim step from a threshold (`comparator`, own row) | 0 | 0 | 0 | 0 | | met |
| Trim threshold error (`comparator`, own row) | ≤ 2.25 nA | 0.44 nA | 0.55 nA | 0.46 nA | | met |
| Clock pin to switch crossing (`driver`, own row) | ≤ 0.6 ns | 0.30 ns | 0.39 ns | 0.25 ns | | met |
| Driver outputs lost with the driver clock gated (`driver`, own row) | 0 | 0 | 0 | 0 | | met |
| Failed checks of the sequencer testbench (`logic`, Icarus) | 0 | 0 | | | | met |
| Outputs unknown after reset (`reset`, Icarus) | 0 | 0 | | | | met |
| Routing violations of the sequencer (`flow`, stock OpenROAD flow) | 0 | 0 | | | | met |
| Worst setup slack, ss_100C_1v60 and ff_n40C_1v95 with a 5% derate (`flow`) | ≥ 0 ns | 2.227 ns | | | | met |
| Worst hold slack, same corners (`flow`) | ≥ 0 ns | 0.286 ns | | | | met |

The planted faults were all caught in the same run: the short cal sink of the trim DAC by `trim_thresholds`, the broken majority vote of the sequencer by `logic_bench`, the outp load drawn at the sense resistors' width by `inl_agreement` (missed at tt and ss_cold under the patch), and the unit drain drawn onto `outp` by LVS of the array.

### Error model

The `model` bench measures each unit's current, the sense path's thresholds and trim levels, the output noise and the decision noise on the transistors, then runs 65,536 samples of the loop at -6 dBFS. It runs the sample's own array and a stressed array (units 0 to 7 at +2.5% and 8 to 15 at -2.5% of the trim range's centre), because units near 0.25% sigma leave nothing for the table to correct. The range over the four samples of each corner in the CI run was:

| Model SNDR (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| own array, nine-vote table | 79.65 to 79.94 | 80.70 to 81.17 | 78.61 to 78.92 |
| own array, one-vote table | 79.29 to 80.01 | 80.31 to 81.02 | 78.61 to 78.75 |
| own array, no table | 79.22 to 80.20 | 79.90 to 81.13 | 78.35 to 79.10 |
| own array, table reversed | 76.28 to 78.84 | 76.77 to 79.17 | 76.07 to 78.00 |
| stressed array, nine-vote table | 79.61 to 80.04 | 80.61 to 80.97 | 78.59 to 79.03 |
| stressed array, one-vote table | 79.58 to 80.02 | 80.48 to 81.10 | 78.40 to 78.97 |
| stressed array, no table | 66.31 to 66.95 | 66.38 to 67.00 | 66.20 to 66.88 |
| stressed array, table reversed | 60.07 to 60.60 | 59.94 to 60.68 | 60.12 to 60.57 |

Output noise sets the trimmed figure (20.7, 19.7 to 20.1 and 21.1 to 21.2 uV at the three corners). The ideal loop with the NTF of Nonlinearity Correction for Multibit Delta-Sigma DACs (Section III) gives 89.8 dB at -6 dBFS in the model's tests, near that paper's truncation-limited 88.9 dB. The `inl` bench's stressed case (units 0 to 15 at +5% and 16 to 31 at -5%) gave a transistor INL of 0.413 LSB at every corner, and the model differed from it by at most 0.00083 LSB.

### Sequencer

The stock flow placed 792 cells (162 flip-flops and two of the kit's clock-gating cells), without tap and fill cells. The flow's power report at tt gives 2.7 uW with the sequencer idle and its clocks gated, which is its share of the power row, so the macro draws 1.65 mW at tt with a -6 dBFS stream. During a trim, at the tool's default activity, the sequencer draws 1.99 mW.

### Array configuration

`signoff/virel_array.toml` ended in `SIGNOFF PASS` in the same run: DRC clean in the kit's KLayout deck and in Magic's full rules, an LVS match, the planted layout fault caught by LVS, and these rows on the extracted array alone. The unit_sigma row runs on the extracted array in `signoff/virel.toml` only, because the same ten samples in both configurations were the same runs.

| Row of the array (extracted) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Internal capacitance on `outp` and `outn`, worst code (`array_cap`) | ≤ 160 fF | 104 fF | 108 fF | 117 fF |
| Difference between `outp` and `outn` (`array_cap`) | ≤ 5 % | 1.50 % | 0.79 % | 1.51 % |
| Internal capacitance on `cal` (`array_cap`) | ≤ 140 fF | 64.0 fF | 67.6 fF | 60.5 fF |

Extraction gives 23.5 fF of wiring on `outp`, 24.6 fF on `outn`, 22.9 fF on `cal` and 3.4 fF on each cell's `com` (read from the extracted netlist), against the budgets of the Virel architecture (Layout of the core) of 160 fF, 160 fF, 140 fF and the schematic's 4 fF. The kick of the falling clock edge, 15 ns after a full-scale step, is 0.33 mV at ss_cold and 0.22 mV at hot_low_supply_ff on the extracted array (`signoff sim` runs of `settling` by hand), below half the 1.28 mV settling band.

`make crossings` ran once on the extracted array at commit 832b9d8, whose circuits and layout are those of the run above. Noise is 24.3 uV at 85 C with high resistors, with tt devices at 1.80 V and with ff devices at 1.89 V. Headroom is 67.9 mV at ss_cold with `vddd` 20 mV above `vdda`, 16.3 mV at hot_low_supply_ff, and 98.6 mV with ss devices, low resistors and -40 C, where settling is 2.58 ns. Every crossing met its row.

The commands of `make calibration-seeds` (calibration at tt on seeds 1 to 4, two samples each) ran once on the extracted array at the same commit, four seeds at once. Trim entry error was 0.350 and 0.372 % (seed 1), 0.398 and 0.402 % (seed 2), 0.344 and 0.358 % (seed 3), and 0.309 and 0.388 % (seed 4), with every code used on every sample.

### CPU time

The whole of `.ci/run` took 134.6 CPU-minutes (8,075 s of user and system time) and 1,240 s of wall time on this 8-core machine, with nothing else running but one settling run by hand. A later run on a fresh clone of commit 2d49517, which only shares the sweep readout of the model and inl benches, gave the same figures in 143.9 CPU-minutes (8,634 s) and 1,347 s, so the CPU time varies by about 7% from run to run. Both are over the 120 CPU-minutes of the Virel architecture (Budgets, CI time), so the item stands in `signoff/pending`. On a machine of two cores the same work would take at least 67 minutes of wall time.

The calibration bench takes most of it. Its six runs took about 76 CPU-minutes in an earlier CI run of the same benches (12.7 a run), while runs by hand with four at once took 9.2, 10.3 and 10.0 CPU-minutes a run at tt, ss_cold and ff_hot (`signoff sim`, two samples a corner). A run simulates 7.6 us of the macro in about 25,000 time points, about 36 of them a clock cycle during the trim and 51 during the table shift-out, when the drivers clock again. The other large items in that run were the settling bench (about 2.5 CPU-minutes a run at a 20 ps step limit, now 1.5 at 50 ps), the model bench (about 49 s a run, 12 runs), the function bench (about 140 s a run, 4 runs), the inl bench and its planted fault (about 30 s a run, 18 runs), array_dc (about 38 s a run, now 20 s) and the flow (about 3 CPU-minutes). The `minutes` of the calibration bench stays at 40.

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
