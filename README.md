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

Every figure below is from the schematic (no layout is drawn yet), made by `signoff run signoff/virel.toml` as CI runs it, with the mismatch samples that each row names. The worst value over the samples is given where a row has samples. Rows marked as open stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Unit-current sigma before trim (`array_dc`, 10 samples) | ≤ 1 % | 0.255 % | | | met |
| Trim entry error after trim (`calibration`, 2 samples) | ≤ 0.5 % | 0.492 % | 0.476 % | 0.439 % | met |
| Trim codes never used, 16 units given known errors (`calibration`, 2 samples) | 0 | 0 | 0 | 0 | met |
| Settling to 0.1% after a full-scale step (`settling`) | ≤ 5 ns | 3.60 ns | 4.13 ns | 3.12 ns | met |
| Output noise, 10 kHz to 6.25 MHz, .noise estimate (`noise`) | ≤ 30 uV | 20.7 uV | 19.4 uV | 21.1 uV | met |
| Saturation margin at full scale (`headroom`) | ≥ 0 mV | | 84.4 mV | | met |
| Largest sample error after gain and offset (`function`) | ≤ 0.1 LSB | 0.00014 | 0.0010 | 0.00023 | met |
| Supply power, -6 dBFS stream at 100 MS/s (`function`) | ≤ 3.5 mW | 1.63 mW | | | met |
| Comparator noise per comparison, .noise estimate (`decision_noise`, own row) | ≤ 0.07 % | 0.072 % | 0.054 % | 0.096 % | open |
| Wrong decisions one trim step from a threshold (`comparator`, own row) | 0 | 0 | 0 | 0 | met |
| Trim threshold error (`comparator`, own row) | ≤ 2.25 nA | 0.44 nA | 0.55 nA | 0.46 nA | met |
| Clock pin to switch crossing (`driver`, own row) | ≤ 0.6 ns | 0.31 ns | 0.40 ns | 0.25 ns | met |
| Driver outputs lost with the driver clock gated (`driver`, own row) | 0 | 0 | 0 | 0 | met |
| Model SNDR at -6 dBFS, and its stretch row | ≥ 72 dB, ≥ 75 dB | | | | open, the model is not built yet |
| Model INL against a DC sweep | ≤ 0.1 LSB | | | | open, comes with the model |
| Failed checks of the sequencer testbench (`logic`, Icarus) | 0 | 0 | | | met |
| Outputs unknown after reset (`reset`, Icarus) | 0 | 0 | | | met |
| Sequencer through the stock OpenROAD flow (routing, setup and hold slack) | | | | | open, not built yet |

Outside CI, `make crossings` ran the block benches at crossings of the ranges (schematic). The noise is 24.3 uV at 85 C with high resistors, with tt devices at 1.80 V and with ff devices at 1.89 V. The headroom is 84.9 mV at ss_cold with `vddd` 20 mV above `vdda`, and 108 mV with ss devices, low resistors and -40 C. With ff devices, 1.71 V, 85 C and high resistors the switches enter triode at full scale (-27 mV), which the Virel architecture (Budgets, headroom) allows, and settling takes 5.25 ns, which misses 5 ns and stands in `signoff/pending`.

The calibration bench is the longest run: the whole macro (about 1,380 MOSFETs) with the sequencer in Icarus, over 7.05 us of transient. Six runs at once on 8 cores took 11.4 to 13.6 minutes each, about as many CPU-minutes, which is over the 10 CPU-minutes a run that the Virel architecture (Budgets, CI time) allows.

The last clean run of `.ci/run`, in a fresh clone on this 8-core machine with nothing else running, took 867 s of wall time (817 s for the rows, 47 s for the planted faults), and its verdict was `SIGNOFF OPEN`: every row is met or stands in `signoff/pending`.

## Setting up and running

You need the machine's sign-off command `signoff`, which is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. You also need ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog 13, GNU make, Python 3.11 with NumPy and pytest, and the sky130A kit under `$PDK_ROOT`.

Two commands set up and check a fresh machine:

| Command | What it does |
|---|---|
| `make` | installs the Python packages that it needs, builds the sequencer for co-simulation, runs the function and calibration benches at tt and prints their figures |
| `make test` | installs the same packages, runs the unit tests of the measurements and the stimulus, then `signoff run signoff/virel.toml` on every row at every corner (this is what `.ci/run` calls) |

Other targets are `make sizing` (device tables), `make stimulus` (regenerates the committed code stream in `tests/cases/`), `make crossings` (the block benches at crossings of the specification's ranges, outside CI) and `make calibration-nine` (one trim with nine votes a bit at tt, on both samples of the trim rows). Its only run so far met both trim rows on the schematic (entry error 0.460% and 0.392%, every code used) and took about 28 minutes a sample.

## Open items

Every limit that is not met yet, and every part that is not built yet, is listed with its reason in `signoff/pending`, which `signoff run` prints. The design notes are in `doc/design_notes.rst`, the review of the architecture in `doc/design_review.rst` and the datasheet in `doc/datasheet.rst`.
