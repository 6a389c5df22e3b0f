# Filcount

Filcount is a photon-counting SPAD pixel column for IHP SG13G2. Each pixel is a charge-transfer-amplifier (CTA) analogue counter that lowers its counter node by one step for every SPAD event. A 240-row column reads one pixel at a time through a capacitive CDS sampler into a 10-bit differential SAR ADC, which resolves single events with an estimated read noise under 0.15 event rms. The pixel runs on sg13_hv devices at 3.3 V and the converter on sg13_lv devices at 1.2 V. The SAR control is synthesisable SystemVerilog, cosimulated in ngspice through d_cosim.

```
            RS RST VRST TG TGB        VBN VBC          PHS PHR VCM          VREFP VREFN   CLK
                 |                       |                 |                     |         |
 SPAD --> filcount_tile --col--+-- filcount_colsource      |                     |         |
 (bench)  (2x2 pixels)         +--> filcount_cds --hold_p/hold_n--> filcount_cdac x2        |
           VQ VG VS                                    |                 ^                  |
                                                       v                 | dac_p, dac_n     |
                                              filcount_comparator --> filcount_sar <---------+
                                                                      (SystemVerilog)
                                                                           |
                                                                       code[9:0]
```

## Results

The table gives every row of the specification with its worst figure over the corners (tt, ss_cold, ss_hot and ff_hot). Every figure comes from the CI run of `signoff run signoff/filcount.toml` on the schematic, whose verdict is SIGNOFF OPEN. No block is drawn yet, so no figure comes from an extracted layout, and the pixel's C_P holds an estimated wiring load.

| Row | Limit | Result | Where | Bench | Source |
|---|---|---|---|---|---|
| Whole column resolves events, typical | ≥ 3 LSB/event | 6.62 LSB/event | tt | count | schematic |
| Whole column resolves events, every corner | ≥ 3 LSB/event | 5.47 LSB/event | ss_cold | count | schematic |
| Counting INL at 0 to 40 events, typical | ≤ 0.25 event | 0.060 event | tt | count | schematic |
| Counting INL at 0 to 40 events, every corner | ≤ 0.35 event | 0.107 event | ss_hot | count | schematic |
| Row read and converted | ≤ 2 µs | 1.558 µs | every corner | count | schematic |
| Analogue column power, SAR logic excluded | ≤ 50 µW | 20.9 µW | tt | count | schematic |
| Counter step at nominal V_S | 6 to 12 mV | 6.90 to 9.79 mV | ss_cold, ff_hot | step | schematic, not yet the extracted tile |
| Step spread from device mismatch | ≤ 4 % | 1.80 % (30 samples) | tt | step | schematic, not yet the extracted tile |
| Read noise estimate | ≤ 0.15 event rms | 0.106 event rms | ss_hot | noise | schematic estimate, not yet the extracted tile |
| Read noise estimate, stretch | ≤ 0.10 event rms | 0.106 event rms, missed | ss_hot | noise | schematic estimate |
| Counter droop over 20 µs at 70 °C, stretch | ≤ 0.2 event | 0.005 event | ss_hot | droop | schematic |
| ADC DNL with CDAC mismatch | within ±0.5 LSB | not measured, model not built | | dnl | |
| Model code at 20 events against the transistors | ≤ 3 % | not measured, model not built | | model | |
| Resolved Poisson peaks at a mean of 5 events | ≥ 11 | not measured, model not built | | model | |
| SAR logic bench failures and unknown outputs | 0 | not measured through sign-off | | logic | |
| SAR flow violations and slack | 0, ≥ 0 ns | not measured, flow not built | | flow | |

The same run prints the figures below. The first two are printed for review, and the last four are rows of the project's own, which the run judges.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Largest hv gate-source voltage, pixel a0 of the 40-event tile and the CDS clamps | 3.3 V rating | 3.13 V | tt | count |
| Column at the signal sample of 40 events | above the sink's compliance | 0.57 V | ss_cold | count |
| First event with M6 at −3σ, share of the mean step | ≥ 0.97 | 0.995 | ss_hot | step |
| Comparator clock edge to decision at 0.2 mV | ≤ 25 ns | 15.3 ns | ss_hot | comparator |
| Correct comparator decisions at ±0.2 mV | 6 of 6 | 6 of 6 | every corner | comparator |
| CDAC step error at the major transitions, no mismatch | ≤ 0.15 LSB | 0.008 LSB | ss_hot | cdac |

Every row that is not met, and every part that is not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the project's sign-off tool, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Tcl 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`.

Run the whole column at the typical corner (0, 10, 20, 30 and 40 events through five tiles, the CDS sampler and the SAR):

```
make column
```

Pass the tests (the INL measurement, the generated netlists, the SAR testbench and the cosimulated conversion):

```
make test
```

`.ci/run` installs what it uses, calls `make test`, runs `signoff run` whole on every configuration in `signoff/` and prints `signoff/pending`. A whole CI run took 5 minutes 54 seconds on 8 cores. Its longest part is the count bench, about 6 minutes of one core a corner, with the corners run in parallel.

## Files

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: pixel, tile, column sink, CDS sampler, CDAC, comparator and the column top |
| benches/ | ngspice decks (count, step, droop, noise, cdac, comparator), the SPAD model, the bias lines, the unselected-row load and the d_cosim wrapper |
| rtl/ | the SAR control and its self-checking testbench |
| tools/ | Tcl measurement code and the generators of the CDAC netlist and block decks |
| tests/ | tests of the measurement code and the cosimulation, with their cases |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | datasheet, design review and design failures |
