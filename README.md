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

Every figure below was made by `.ci/run` (`signoff run` on both configurations) in a fresh clone of commit 832b9d8 on this 8-core machine. In every bench the unit array is its extracted layout (Magic, capacitance only) and the other blocks are schematic, except the model rows, which are not built yet. The worst value over the samples is given where a row has samples. The corner `hot_low_supply_ff` is ff devices, 1.71 V, 85 C with high resistors. Rows marked open stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | hot_low_supply_ff | Status |
|---|---|---|---|---|---|---|
| Unit-current sigma before trim (`array_dc`, 10 samples) | ≤ 1 % | 0.291 % | | | | met |
| Trim entry error after trim (`calibration`, 2 samples) | ≤ 0.5 % | 0.368 % | 0.368 % | 0.371 % | | met |
| Trim codes never used, 16 units placed two to each code (`calibration`, 2 samples) | 0 | 0 | 0 | 0 | | met |
| Settling to 0.1% after a full-scale step (`settling`, and own row `settling_crossing`) | ≤ 5 ns | 3.06 ns | 3.52 ns | 2.70 ns | 4.29 ns | met |
| Output noise, 10 kHz to 6.25 MHz, .noise estimate (`noise`) | ≤ 30 uV | 20.7 uV | 19.8 uV | 21.1 uV | 24.2 uV | met |
| Saturation margin at full scale (`headroom`) | ≥ 0 mV | | 65.7 mV | | | met |
| Largest sample error after gain and offset (`function`) | ≤ 0.1 LSB | 0.00016 | 0.00070 | 0.00021 | 0.0010 | met |
| Supply power, -6 dBFS stream at 100 MS/s (`function`) | ≤ 3.5 mW | 1.65 mW | | | | met |
| Comparator noise per comparison, .noise estimate (`decision_noise`, own row) | ≤ 0.07 % | 0.079 % | 0.059 % | 0.104 % | | open |
| Wrong decisions one trim step from a threshold (`comparator`, own row) | 0 | 0 | 0 | 0 | | met |
| Trim threshold error (`comparator`, own row) | ≤ 2.25 nA | 0.44 nA | 0.55 nA | 0.46 nA | | met |
| Clock pin to switch crossing (`driver`, own row) | ≤ 0.6 ns | 0.30 ns | 0.39 ns | 0.25 ns | | met |
| Driver outputs lost with the driver clock gated (`driver`, own row) | 0 | 0 | 0 | 0 | | met |
| Model SNDR at -6 dBFS, and its stretch row | ≥ 72 dB, ≥ 75 dB | | | | | open, the model is not built yet |
| Model INL against a DC sweep | ≤ 0.1 LSB | | | | | open, comes with the model |
| Failed checks of the sequencer testbench (`logic`, Icarus) | 0 | 0 | | | | met |
| Outputs unknown after reset (`reset`, Icarus) | 0 | 0 | | | | met |
| Sequencer through the stock OpenROAD flow (routing, setup and hold slack) | | | | | | open, not built yet |

The array's own configuration, `signoff/virel_array.toml`, ended in `SIGNOFF PASS` in the same run: DRC clean in the kit's KLayout deck and in Magic's full rules, an LVS match, the planted layout fault caught by LVS, and these rows on the extracted array alone.

| Row of the array (extracted) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Unit-current sigma (`array_dc`, 10 samples) | ≤ 1 % | 0.291 % | | |
| Internal capacitance on `outp` and `outn`, worst code (`array_cap`) | ≤ 160 fF | 104 fF | 108 fF | 117 fF |
| Difference between `outp` and `outn` (`array_cap`) | ≤ 5 % | 1.50 % | 0.79 % | 1.51 % |
| Internal capacitance on `cal` (`array_cap`) | ≤ 140 fF | 64.0 fF | 67.6 fF | 60.5 fF |

Extraction gives 23.5 fF of wiring on `outp`, 24.6 fF on `outn`, 22.9 fF on `cal` and 3.4 fF on each cell's `com` (read from the extracted netlist), against the budgets of the Virel architecture (Layout of the core) of 160 fF, 160 fF, 140 fF and the schematic's 4 fF. The kick of the falling clock edge, 15 ns after a full-scale step, is 0.33 mV at ss_cold and 0.22 mV at hot_low_supply_ff on the extracted array (`signoff sim` runs of `settling` by hand), below half the 1.28 mV settling band.

`make crossings` ran once on the extracted array after the run above. Noise is 24.3 uV at 85 C with high resistors, with tt devices at 1.80 V and with ff devices at 1.89 V. Headroom is 67.9 mV at ss_cold with `vddd` 20 mV above `vdda`, 16.3 mV at hot_low_supply_ff, and 98.6 mV with ss devices, low resistors and -40 C, where settling is 2.58 ns. Every crossing met its row.

The commands of `make calibration-seeds` (calibration at tt on seeds 1 to 4, two samples each) ran once on the extracted array, four seeds at once. Trim entry error was 0.350 and 0.372 % (seed 1), 0.398 and 0.402 % (seed 2), 0.344 and 0.358 % (seed 3), and 0.309 and 0.388 % (seed 4), with every code used on every sample.

### CPU time

The whole of `.ci/run` took 116.6 CPU-minutes (6,996 s of user and system time) and 1,490 s of wall time, while four other calibration runs shared the machine. One calibration run on the extracted array took 14.3 CPU-minutes at tt (two samples in 1,717 s, run by hand), against the 10 CPU-minutes a run that the Virel architecture (Budgets, CI time) allows, so that item stands in `signoff/pending`. About 80 % of a calibration run goes to the 825 driver MOSFETs, which sit still during a trim. The `minutes` of the calibration bench stays at 40.

## Setting up and running

You need the machine's sign-off command `signoff`, which is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. You also need ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog 13, GNU make, Python 3.11 with NumPy, pytest and gdstk (installed by make), KLayout and Magic for sign-off, and the sky130A kit under `$PDK_ROOT`.

Two commands set up and check a fresh machine:

| Command | What it does |
|---|---|
| `make` | installs the Python packages that it needs, builds the sequencer for co-simulation, runs the function and calibration benches at tt and prints their figures |
| `make test` | installs the same packages, runs the unit tests of the measurements, the stimulus and the array placement, draws the array, then `signoff run` on `signoff/virel_array.toml` and on `signoff/virel.toml`, every row at every corner (this is what `.ci/run` calls) |

Other targets are `make layout` (draws the unit array into `build/layout/`), `make layout-picture` (redraws `doc/unit_array_layout.png`), `make calibration-seeds` (calibration at tt on four more seeds), `make sizing` (device tables), `make stimulus` (regenerates the committed code stream in `tests/cases/`), `make crossings` (the block benches at crossings of the specification's ranges, outside CI) and `make calibration-nine` (one trim with nine votes a bit at tt, on both samples of the trim rows). Its only run so far met both trim rows on the schematic (entry error 0.460% and 0.392%, every code used) and took about 28 minutes a sample.

## Open items

Every limit that is not met yet, and every part that is not built yet, is listed with its reason in `signoff/pending`, which `signoff run` prints. The design notes are in `doc/design_notes.rst`, the review of the architecture in `doc/design_review.rst` and the datasheet in `doc/datasheet.rst`.
