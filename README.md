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

The table gives every row of the specification with its worst figure over the corners (tt, ss_cold, ss_hot and ff_hot). RESULTS_RUN_SENTENCE

RESULTS_TABLE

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

`.ci/run` installs what it uses, calls `make test`, runs `signoff run` whole on every configuration in `signoff/` and prints `signoff/pending`. CI_TIME_SENTENCE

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
