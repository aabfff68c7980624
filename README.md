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

RESULTS_TABLE

## Setting up and running

You need the machine's sign-off command `signoff`, which is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. You also need ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog 13, GNU make, Python 3.11 with NumPy and pytest, and the sky130A kit under `$PDK_ROOT`.

Two commands set up and check a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the sequencer for co-simulation, runs the function and calibration benches at tt and prints their figures |
| `make test` | runs the unit tests of the measurements and the stimulus, then `signoff run signoff/virel.toml` on every row at every corner (this is what `.ci/run` calls) |

Other targets are `make sizing` (device tables), `make stimulus` (regenerates the committed code stream in `tests/cases/`), `make crossings` (the block benches at crossings of the specification's ranges, outside CI) and `make calibration-nine` (one trim with nine votes a bit at tt).

## Open items

Every limit that is not met yet, and every part that is not built yet, is listed with its reason in `signoff/pending`, which `signoff run` prints. The design notes are in `doc/design_notes.rst`, the review of the plan in `doc/design_review.rst` and the datasheet in `doc/datasheet.rst`.
