# bripipe

bripipe is an 8-bit, 20 MS/s pipelined ADC for the baseband of a radio receiver
in IHP SG13G2, designed at transistor level on the open PDK with sg13_lv devices
only. Six 1.5-bit stages and a 2-bit flash resolve 8 bits from a 1 Vpp
differential input, with a 0.5 V reference from the bench. The first three
stages are calibrated in the foreground: the stages behind each one measure its
gain and offset, while extra MDAC switching forces its decision to each of its
three values. The coefficients live in registers, and the digital pipeline adds
them to form corrected codes.

## Block diagram

```
 vinp/vinn --> STAGE1 --> STAGE2 --> STAGE3 --> STAGE4 --> STAGE5 --> STAGE6 --> FLASH2
 refp/refn      | mdac1     | mdac2     | mdac3     | mdac3     | mdac3     | mdac3     |
 vcm            | 2 comp    | 2 comp    | 2 comp    | 2 comp    | 2 comp    | 2 comp    | 3 comp
                v           v           v           v           v           v           v
             dec[14:0] (15 SR-latched decisions) --> bripipe_logic --> code[7:0]
             ctl[20:0] (calibration and dither controls) <-- align, correct, calibrate
 clk --> CLOCKGEN (p1, p1e, p2, p2e, lat1, lat2, lclk)          ibias --> BIAS
```

Each stage is a bottom-plate-sampled flip-around MDAC on cap_cmim with a
fully differential folded-cascode OTA and switched-capacitor common-mode
feedback, and two dynamic latched comparators whose thresholds of +-Vref/4 are
set by a capacitor ratio. Stages 4 to 6 are copies of the stage-3 cell.

## Results

RESULTS_TABLE

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog (with
libvvp for d_cosim), Tcl 8.6, GNU make, and `signoff`, the
project's sign-off command. The IHP SG13G2 PDK must lie under `$PDK_ROOT`.
Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; any
other verdict leaves the design open, with the open items in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up. The first runs the
converter's main job, a whole-converter transient at the typical corner that
prints the codes of the 16 DC test inputs:

    make convert

The second passes the tests (it is what `.ci/run` calls): it builds the logic,
runs the unit tests, runs `signoff run` on every configuration in `signoff/`,
and prints `signoff/pending`.

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top included |
| rtl/ | the logic, synthesisable SystemVerilog |
| benches/ | ngspice decks and the Tcl of the whole-converter benches |
| scripts/ | Tcl measurements |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| tests/ | unit tests, cases/ (inputs written here), fixtures/ (taken from elsewhere), faults/ (planted patches) |
| doc/ | datasheet, design review, failure notes |
