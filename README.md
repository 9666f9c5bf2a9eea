# moistureadc

moistureadc is the main conversion channel of a low-power sensor-interface chip: a 9-bit
differential SAR ADC with second-order, fully passive noise shaping, converting at 500 kS/s for
70 dB SNDR in a 25 kHz band (OSR 10), on SKY130 1.8 V devices, from 1.62 to 1.98 V and -40 to
125 C. Full scale is ±1.2 V differential around a 0.6 V VCM. The loop follows Li et al., "A
16.5-uW 73.7-dB-SNDR Second-Order Fully Passive Noise-Shaping SAR ADC With a Hybrid Switching
Procedure", Sections II-A to II-D.

This is the first cut: every block is on transistors as a schematic with junction areas and
estimated wire loads; nothing is drawn yet.

```
 vinp ─1k─┬─► bootstrap_switch ─┐ top_p ┌───────────── core ──────────────────┐
          └─► cdac (P) cap 5 ───┤──────►│ integrator: C1, C2, phi1, phi2, reset│
 vinn ─1k─┬─► bootstrap_switch ─┐ top_n │   int1_p/n ─► 3x pair                │
          └─► cdac (N) cap 5 ───┤──────►│   int2_p/n ─► 12x pair  comparator ─►│ cmp_p, cmp_n
 vref ─100R─► vcm ─100R─► cdac  │       │   top_p/n  ─► 1x pair                │
                                        └──────────────────────────────────────┘
 clk (8 MHz) ──► sar_logic (SystemVerilog) ──► sample, clk_cmp, low_noise, residue_off,
 rst_n, test ──►                               phi1, phi2, reset, up/dn_p/n[8:0], dout[8:0], dvalid
```

The array's top plates sample the input through bootstrapped switches; capacitor 5 of each half
samples it on its bottom plate as well, so that the input is scaled like the DAC steps and the
span reaches ±1.2 V. Nine decisions on alpha vtop + 3 v1 + 12 v2 follow, then the residue is
shared with C1 (phi1) and C2 (phi2). In test mode the integrator is held at VCM, the 3x and 12x
pairs are switched off, and the converter is a plain 9-bit SAR.

## Results

RESULTS_TABLE

## Set-up

On a fresh machine, from the project's root:

    make sim      # builds the venv and the logic, runs the converter at typical and prints its figures
    make check    # the test command that CI runs: builds, lints, unit tests, the whole sign-off

`make check` prints signoff/pending, the list of every row and part not met or not built yet,
with its reason and figure.

## Tools

- `signoff`, the machine's sign-off command; the project's sign-off is `signoff run
  signoff/moistureadc.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
  that all that failed is on signoff/pending.
- ngspice (with d_cosim), Icarus Verilog, Verilator and Yosys, as the machine provides them.
- Python 3 with numpy, scipy and pytest, installed into build/venv from requirements.txt.
- The SKY130 kit under `$PDK_ROOT`.

## Layout of the project

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block: bootstrap_switch, cdac, comparator, integrator, core, adc_analog (wiring) |
| rtl/ | sar_logic.sv and the d_cosim wrapper sar_cosim.sv |
| benches/ | the convert, testmode and model command benches, the noise and decision decks |
| model/ | the noiseless loop, the split-array weights and the state-matrix fit |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design_review.rst (the review table), design_notes.rst (failures met, with cause and fix) |
| tests/ | unit tests of the model and the benches' measurements |
