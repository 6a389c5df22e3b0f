# Filcount

Filcount is a photon-counting SPAD pixel column for IHP SG13G2. Each pixel is a charge-transfer-amplifier (CTA) analogue counter that lowers its counter node by one step for every SPAD event. A 240-row column reads one pixel at a time through a capacitive CDS sampler into a 10-bit differential SAR ADC, which resolves single events with an estimated read noise under 0.15 event rms. The pixel runs on sg13_hv devices at 3.3 V and the converter on sg13_lv devices at 1.2 V. The SAR control is synthesisable SystemVerilog, cosimulated in ngspice through d_cosim.

```
            RS RST VRST TG TGB        VBN VBC          PHS PHR VCM          VREFP VREFN   CLK
                 |                       |                 |                     |         |
 SPAD --> filcount_tile --col--+-- filcount_colsource      |                     |         |
 (bench)  (2x2 pixels)         +--> filcount_cds x2 -hold_p/hold_n-> filcount_cdac x2       |
           VQ VG VS                                    |                 ^                  |
                                                       v                 | dac_p, dac_n     |
                                              filcount_comparator --> filcount_sar <---------+
                                                                      (SystemVerilog)
                                                                           |
                                                                       code[9:0]
```

## Results

The table gives every row of the specification with its worst figure over the corners (tt, ss_cold, ss_hot and ff_hot). The figures come from the CI run of `signoff run signoff/filcount.toml` on a clean clone, which simulates the pixel tile as extracted from its drawn layout, the column source, CDS sampler, CDAC and comparator from their schematics, and the real-number column model in Icarus with parameters from its own block runs. Its verdict is SIGNOFF PASS, with nothing pending. The drawn tile passes `signoff run signoff/tile.toml` (DRC, LVS and its extracted step at every corner) with SIGNOFF PASS.

| Row | Limit | Result | Where | Bench | Source |
|---|---|---|---|---|---|
| Whole column resolves events, typical | ≥ 3 LSB/event | 6.63 LSB/event | tt | count | extracted tile, schematic readout |
| Whole column resolves events, every corner | ≥ 3 LSB/event | 5.43 LSB/event | ss_cold | count | extracted tile, schematic readout |
| Counting INL at 0 to 40 events, typical | ≤ 0.25 event | 0.060 event | tt | count | extracted tile, schematic readout |
| Counting INL at 0 to 40 events, every corner | ≤ 0.35 event | 0.074 event | ss_cold | count | extracted tile, schematic readout |
| Row read and converted | ≤ 2 µs | 1.559 µs | every corner | count | extracted tile, schematic readout |
| Analogue column power, SAR logic excluded | ≤ 50 µW | 22.8 µW | tt | count | extracted tile, schematic readout |
| Counter step at nominal V_S | 6 to 12 mV | 6.87 to 9.99 mV | ss_cold, ff_hot | step | extracted tile |
| Step spread from device mismatch | ≤ 4 % | 1.69 % (30 samples) | tt | step | extracted tile |
| Read noise estimate | ≤ 0.15 event rms | 0.092 event rms | ss_hot | noise | extracted tile, estimate |
| Read noise estimate, stretch | ≤ 0.10 event rms | 0.092 event rms | ss_hot | noise | extracted tile, estimate |
| Counter droop over 20 µs at 70 °C, stretch | ≤ 0.2 event | 0.039 event | ss_hot | droop | extracted tile |
| ADC DNL with CDAC mismatch | within ±0.5 LSB | 0.325 LSB (worst of 20 samples, 0.106 at best) | tt | dnl | model with each sample's CDAC capacitances |
| Model code at 20 events against the transistors | ≤ 3 % | 0.92 % | ss_cold | model | model against extracted tile, schematic readout |
| Resolved Poisson peaks at a mean of 5 events | ≥ 11 | 11 | every corner | model | model |
| SAR logic bench failures and unknown outputs | 0 | 0 and 0 of 5392 checks | no corner | logic | RTL with the model's converter |
| SAR flow violations and slack | 0, ≥ 0 ns | 0, setup 5.59 ns, hold 0.180 ns | slow and fast, 5 % derate | flow | stock OpenROAD flow |

The same run judges the rows of the project's own below, and prints two figures for review.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Zero-event offset of the CDS difference on C | ≤ 0.25 event | 0.019 event | tt | count |
| Reset level after 40 events against 0 events | ≤ 0.05 event | 0.041 event | ss_hot | count |
| Change of the zero-event offset between a 2 µs and a 100 µs frame | ≤ 0.05 event | 0.001 event | ff_hot | pixel |
| First event 2 µs after the gate opens, M6 4.5σ weak, share of the mean step | ≥ 0.97 | 0.990 | ss_hot | pixel |
| Second event 1 µs later, M6 4.5σ weak, share of the mean step | ≥ 0.97 | 0.992 | ss_hot | pixel |
| M6's charge during the anode dwell at 4.5σ strong, share of the step | ≤ 5 % | 3.1 % | ss_hot | pixel |
| Spread σ of ln I of M6 against its replica | ≤ 0.30 | 0.274 (30 samples) | tt | discharge |
| Spread of C_P over the four pixels, (max − min)/mean | ≤ 3 % | 0.21 % | tt | pixel |
| Comparator clock edge to decision at 0.2 mV | ≤ 25 ns | 16.8 ns | ss_hot | comparator |
| Correct comparator decisions at ±0.2 mV | 6 of 6 | 6 of 6 | every corner | comparator |
| CDAC step error at the major transitions, no mismatch | ≤ 0.15 LSB | 0.008 LSB | ss_hot | cdac |
| Largest hv gate-source voltage, pixel a0 of the 40-event tile and the CDS clamps (review) | 3.3 V rating | 3.10 V | ff_hot | count |
| Column at the signal sample of 40 events (review) | above the sink's compliance | 0.64 V | ss_cold | count |

The extracted C_P is 2.49 to 2.50 fF in every pixel at every corner (the pixel bench's AC measurement). Each block's short bench also ran once at eight crossed corners of supply, temperature, process and passives through `make crossed`, outside CI, and the datasheet holds that table. Every row that is not met, and every part that is not built yet, would stand with its reason in `signoff/pending`, which CI prints. The list is empty.

## Use

The project needs `signoff`, the project's sign-off tool, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Tcl 8.6, Magic, Netgen, KLayout, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. `make build` draws the pixel tile and the four readout blocks with Magic under `build/layout/`, and `make picture` draws their pictures in `doc/` from that build.

Run the whole column at the typical corner (0, 10, 20, 30 and 40 events through five tiles, the CDS sampler and the SAR):

```
make column
```

Pass the tests (the measurement code, the generated netlists, the SAR testbench and the cosimulated conversion):

```
make test
```

`.ci/run` installs what it uses, calls `make build` and `make test`, runs `signoff run` whole on every configuration in `signoff/`, the two side by side, and prints `signoff/pending`. A whole CI run on a clean clone with an empty HOME took 26 minutes 38 seconds on 8 cores and ended with SIGNOFF PASS for both configurations. Its longest part is the count bench at ss_cold, 22.5 minutes of one core in that run, while the other corners took 15 to 16 minutes each beside it.

`make model`, `make logic` and `make flow` run the column model bench at the typical corner, the SAR logic bench and the OpenROAD flow of the SAR control. `make plots` draws the datasheet's curves from the last `signoff run` into `doc/`, with matplotlib installed into `build/venv` from PyPI.

`make crossed` runs each block's short bench once at eight crossed corners of supply, temperature, process and passives, outside CI, in about 50 minutes on 8 cores, and writes its table to `build/crossed/table.rst`.

## Files

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: pixel, tile, column sink, CDS sampler, CDAC, comparator and the column top |
| benches/ | ngspice decks (count, step, pixel, droop, noise, discharge, cdac, comparator, hold, and the block decks colsource and cds), the Tcl command benches (model, dnl, logic, flow), the tile fixture, the SPAD model, the bias lines, the unselected-row load and the d_cosim wrapper |
| rtl/ | the SAR control and its self-checking testbench |
| model/ | the real-number column model, its converter and their Icarus benches |
| flow/ | the OpenROAD flow settings, constraints and script of the SAR control |
| layout/ | one Magic Tcl script a drawn block: the 2×2 pixel tile, the column source, the sampler side, the CDAC side and the comparator |
| tools/ | Tcl measurement code, the capacitor reader of the model bench, the generators of the CDAC netlist and block decks, the crossed-corner runner and the datasheet's plot script |
| tests/ | tests of the measurement code and the cosimulation with their cases, and the planted faults |
| signoff/ | the configurations of the column and of each drawn block, the copies of the locked limits and the pending list |
| corners/ | the crossed-corner configuration, which CI does not run |
| doc/ | datasheet, design review and design failures |
