# Filcount

Filcount is a photon-counting SPAD pixel column for IHP SG13G2. Each pixel is a charge-transfer-amplifier (CTA) analogue counter that lowers its counter node by one step for every SPAD event. A 240-row column reads one pixel at a time through a capacitive CDS sampler into a 10-bit differential SAR ADC, which resolves single events with an estimated read noise under 0.15 event rms. The pixel runs on sg13_hv devices at 3.3 V and the converter on sg13_lv devices at 1.2 V. The SAR control is synthesisable SystemVerilog, cosimulated in ngspice through d_cosim.

The readout is drawn as one strip, 26 µm wide, twice the pixel pitch, with its blocks stacked along the column and mirrored about the comparator. The floorplan below runs from the bottom of the strip to its top, with each block's height.

```
 SPAD --> filcount_tile, 2x2 pixels, 26 x 26 um            RS RST VRST TG TGB VQ VG VS
 (bench)        |
                | col, Metal2 at x = 0.55 um through every block
                v
 +-------------------- filcount_readout, 26 x 589.0 um --------------------+
 | filcount_colsource           12.0 um   VBN VBC                             |
 | filcount_cdac, P side       237.1 um   dp[13:0], MSB end up                |
 | filcount_cds, P side         32.2 um   PHS                      hold_p     |
 | filcount_comparator          38.3 um   CLK ENABLE, mirrored  --> outp outn --> filcount_sar --> code[9:0]
 | filcount_cds, N side         32.2 um   PHR, mirrored            hold_n     |     (SystemVerilog)
 | filcount_cdac, N side       237.1 um   dn[13:0], MSB end down              |
 +----------------------------------------------------------------------------+
   VSS VDD_LV VREFP VREFN VCM and each side's clamp run the strip on Metal4
```

The sensor supplies the row-driver rail at 3.20 V within 0.05 V and never above VDD, and drives M6's bias line VG from at most 10 Ω with at least 100 nF to ground over a QVGA array. The datasheet's supply table gives every supply and bias line with its limits.

## Results

The table gives every row of the specification with its least, typical (tt) and greatest figure over the corners tt, ss_cold, ss_hot and ff_hot, from two CI runs of `signoff run signoff/filcount.toml` on a clean clone. The schematic-readout columns come from the landed commit 3762b65, which simulated the pixel tile as extracted from its layout and the column source, sampler, CDAC and comparator from their schematics. The extracted-strip columns come from commit 7348d33, which simulates the tile and the readout strip as extracted from their drawn layouts, with no schematic simulation of any listed cell, with the row-driver rail at the ends of its tolerance and VG decoupled as the supply table requires, and ended with SIGNOFF PASS and nothing pending. Both run the real-number column model in Icarus with parameters from its own block runs.

| Row | Limit | Schematic readout, 3762b65: least / typical / greatest | Extracted strip, 7348d33: least / typical / greatest | Bench | Source |
|---|---|---|---|---|---|
| Whole column resolves events | ≥ 3 LSB/event | 5.43 (ss_cold) / 6.63 / 7.97 (ff_hot) | 5.45 (ss_cold) / 6.63 / 8.00 (ff_hot) | count | extracted tile, readout as each column head says |
| Counting INL at 0 to 40 events | ≤ 0.25 event at tt, ≤ 0.35 | 0.050 / 0.060 / 0.074 (ss_cold) | 0.000 (ss_hot, ff_hot) / 0.060 / 0.060 (tt) | count | extracted tile, readout as each column head says |
| Row read and converted | ≤ 2 µs | 1.559 µs at every corner | 1.559 µs at every corner | count | extracted tile, readout as each column head says |
| Analogue column power, SAR logic excluded | ≤ 50 µW at tt | 22.8 µW | 23.2 µW | count | extracted tile, readout as each column head says |
| Counter step at nominal V_S | 6 to 12 mV | 6.87 (ss_cold) / 8.31 / 9.99 (ff_hot) mV | 6.99 (ss_cold) / 8.43 / 10.16 (ff_hot) mV | step | extracted tile |
| Step spread from device mismatch | ≤ 4 % | 1.69 % (30 samples at tt) | 1.56 % (30 samples at tt, two events a sample) | step | extracted tile |
| Read noise estimate | ≤ 0.15 event rms, stretch ≤ 0.10 | 0.068 / 0.073 / 0.092 (ss_hot) | 0.065 (ff_hot) / 0.072 / 0.089 (ss_hot) | noise | extracted tile, readout as each column head says, estimate |
| Counter droop over 20 µs at 70 °C, stretch | ≤ 0.2 event | 0.035 / 0.039 (ss_hot) | 0.124 (ff_hot) / 0.132 (ss_hot), with the gate's closing edge | droop | extracted tile |
| ADC DNL with CDAC mismatch | within ±0.5 LSB | 0.106 to 0.325 LSB (20 samples at tt) | 0.121 to 0.422 LSB (20 samples at tt) | dnl | model with each sample's CDAC from the strip |
| Model code at 20 events against the transistors | ≤ 3 % | 0.0 / 0.75 / 0.92 % (ss_cold) | 0.63 (ff_hot) / 0.75 / 0.92 % (ss_cold) | model | model against the transistor column, readout as each column head says |
| Resolved Poisson peaks at a mean of 5 events | ≥ 11 | 11 at every corner | 11 at every corner | model | model |
| SAR logic bench failures and unknown outputs | 0 | 0 and 0 of 5392 checks | 0 and 0 of 5392 checks | logic | RTL with the model's converter |
| SAR flow violations and slack | 0, ≥ 0 ns | 0, setup 5.59 ns, hold 0.180 ns | 0, setup 5.59 ns, hold 0.180 ns | flow | stock OpenROAD flow |

The same run of 7348d33 judges the rows of the project's own below, with the worst figure and its corner.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Zero-event offset of the CDS difference on C | ≤ 0.25 event | 0.025 event | ss_hot | count |
| Reset level after 40 events against 0 events | ≤ 0.05 event | 0.048 event | ss_hot | count |
| Largest \|V_GS\|, \|V_GD\| or \|V_GB\| of any hv device of pixel and readout | ≤ 3.3 V | 3.280 V (M7) | ff_hot | count |
| Change of the zero-event offset between a 2 µs and a 100 µs frame | ≤ 0.05 event | 0.003 event | ff_hot | pixel |
| First event 2 µs after the gate opens, M6 4.5σ weak, share of the mean step | ≥ 0.97 | 0.989 | ss_hot | pixel |
| Second event 1 µs later, M6 4.5σ weak, share of the mean step | ≥ 0.97 | 0.990 | ss_hot | pixel |
| M6's charge during the anode dwell at 4.5σ strong, share of the step | ≤ 5 % | 3.6 % | ss_hot | pixel |
| Spread σ of ln I of M6 against its replica, 30 samples | ≤ 0.30 | 0.282 (0.237 at tt) | ss_cold | discharge |
| Spread of C_P over the four pixels, (max − min)/mean | ≤ 3 % | 0.17 % | ss_cold | pixel |
| Comparator clock edge to decision at 0.2 mV, in the strip | ≤ 25 ns | 17.9 ns | ss_hot | comparator |
| Correct comparator decisions at ±0.2 mV, in the strip | 6 of 6 | 6 of 6 | every corner | comparator |
| Positive and negative samples of the strip's comparator deck | 0.18 to 0.22 mV in magnitude | 0.194 and −0.197 mV | ff_hot | comparator |
| CDAC step error at the major transitions, no mismatch, in the strip | ≤ 0.15 LSB | 0.051 LSB | ss_hot | cdac |
| hold_p against hold_n capacitance (2395.5 and 2396.7 fF at tt) | ≤ 1 % | 0.055 % | ff_hot | hold |

Each drawn block, and the strip that places them, passes its own configuration with SIGNOFF PASS in the same CI run: zero DRC errors, an LVS match, its width as a goal and its rows on the extracted layout at every corner. Their sizes and rows are given below.

| Configuration | Block, width × height | Row of its own | Worst figure |
|---|---|---|---|
| signoff/tile.toml | 2×2 pixel tile, 26 × 26 µm | extracted step 6 to 12 mV | 6.99 to 10.16 mV |
| signoff/colsource.toml | column source, 26 × 12 µm | compliance ≤ 0.4 V | 0.256 V (ss_hot) |
| signoff/cds.toml | sampler side, 26 × 32.2 µm | hold node within 0.1 LSB of VCM within 200 ns of a 1 V column step | 165.9 ns (ss_hot) |
| signoff/cdac.toml | CDAC side, 21.3 × 237.1 µm | step error at the major transitions ≤ 0.15 LSB | 0.052 LSB (ss_hot) |
| signoff/comparator.toml | comparator, 26 × 38.3 µm | six correct decisions at ±0.2 mV | 6 of 6 |
| signoff/readout.toml | readout strip, 26 × 589.0 µm | hold_p against hold_n ≤ 1 %, hold's wiring to its LSB side beside the bridge ≤ 0.1 fF a side | 0.055 % (ff_hot), 0.036 fF |

The planted faults are each caught in the same run: the tile's layout slip and the CDAC's unit slip by LVS in their blocks' configurations, the column's join left out at the strip's first edge and the comparator's port-order slip by the strip's LVS, the comparator's port-order slip also by comparator_sign in its own configuration, the bridge slip by cdac_major_step and the SAR sequence slip by the logic bench. The step equation of the datasheet reads 21 % high against the pixel bench, and its corrected form, which adds C_P's fall over X's swing and the anode's charge through M5's channel, lies within 2.5 % at every corner. Each block's short bench also ran once at eight crossed corners through `make crossed`, outside CI, on the extracted strip with the repaired row rail and VG, and met every row there; the datasheet holds that table. `make fullwell` reads full scale at 77.8 events at tt and, by the line through its codes, at 94.9 events at ss_cold. Every row that is not met, and every part that is not built yet, would stand with its reason in `signoff/pending`, which CI prints. The list is empty.

## Use

The project needs `signoff`, the project's sign-off tool, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Tcl 8.6, Magic, Netgen, KLayout, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. `make build` draws the pixel tile, the four readout blocks and the strip that places them with Magic under `build/layout/`, and `make picture` draws their pictures in `doc/` from that build.

Run the whole column at the typical corner (0, 10, 20, 30 and 40 events through five tiles, the extracted readout strip and the SAR):

```
make column
```

Pass the tests (the measurement code, the generated netlists, the SAR testbench and the cosimulated conversion):

```
make test
```

`.ci/run` installs what it uses, calls `make build` and `make test`, runs `signoff run` whole on every configuration in `signoff/`, the column's beside the six blocks' taken one after another, and prints `signoff/pending`. The CI run of 7348d33 on a clean clone with an empty HOME took 18 minutes 6 seconds of wall time on 8 cores and 131 core-minutes of CPU (user plus sys of the whole `.ci/run` under bash's `time`), and ended with SIGNOFF PASS for all seven configurations. The CPU time varies by about a tenth from run to run on this machine. In single runs outside CI the largest parts were the count bench (about 12 core-minutes a corner), the model bench (about 6 a corner), the step bench's 34 runs (about 12 in all) and the comparator's block deck with its fault (about 12). The run before these cuts, of 9bf2e83, took 191 core-minutes.

`make model`, `make logic` and `make flow` run the column model bench at the typical corner, the SAR logic bench and the OpenROAD flow of the SAR control. `make plots` draws the datasheet's curves from the last `signoff run` into `doc/`, with matplotlib installed into `build/venv` from PyPI.

`make crossed` runs each block's short bench once at eight crossed corners of supply, temperature, process and passives, outside CI, and writes its table to `build/crossed/table.rst`. `make fullwell` runs the whole column from 40 to 80 events at tt and ss_cold, outside CI, and prints the events at which the code reaches full scale; each run takes about 16 minutes of one core.

## Files

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: pixel, tile, column sink, CDS sampler side, CDAC side, comparator and the readout strip that places them |
| benches/ | ngspice decks (count, full well, step, pixel, droop, noise, discharge, hold, the strip's cdac and comparator decks, and the block decks colsource, cds, cdac and comparator), the Tcl command benches (model, dnl, logic, flow), the five-row frame of the count and full-well decks, the tile fixture, the row rail, the SPAD model, the bias lines, the unselected-row and neighbouring-column loads and the d_cosim wrapper |
| rtl/ | the SAR control and its self-checking testbench |
| model/ | the real-number column model, its converter and their Icarus benches |
| flow/ | the OpenROAD flow settings, constraints and script of the SAR control |
| layout/ | one Magic Tcl script a drawn block: the 2×2 pixel tile, the column source, the sampler side, the CDAC side and the comparator, the strip's script that places them, and the shared helpers with the strip's tracks |
| tools/ | Tcl measurement code, the capacitor reader of the model bench, the strip's wiring reader, the generators of the CDAC netlist and of the cdac and comparator decks, the crossed-corner runner and the datasheet's plot script |
| tests/ | tests of the measurement code and the cosimulation with their cases, and the planted faults |
| signoff/ | the configurations of the column, of the strip and of each drawn block, the copies of the locked limits and the pending list |
| corners/ | the crossed-corner and full-well configurations, which CI does not run |
| doc/ | datasheet, design review and design failures |
