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

Every figure below comes from the sign-off run of 2026-12-22 (`make check` on a clean clone of
commit f4da277), simulated on the schematics with estimated wire loads; no layout is drawn yet.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C,
low R and C). Noise figures are .noise estimates of the clocked comparator, at 1.62 V and 125 C
for each process corner.

| row | bench figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt, function | convert.code_error_lsb (LSB rms against the model) | at most 1.5 | 0.559 | 0.559 | 0.829 | met |
| power | convert.power_uw (vdda, vref, vcm; logic excluded) | at most 20 uW at tt | 17.16 | (13.59) | (33.94) | met at tt |
| full_scale_span | convert.span_v (V) | at least 1.2 | 1.2159 | 1.2228 | 1.2072 | met |
| test_mode_linearity | testmode.inl_lsb (LSB, with noise-reachable codes) | at most 1 | 1.000 | 1.143 | 0.857 | missed at ss_cold, pending |
| ntf_zero_low, ntf_zero_high | model.zero_low, zero_high | 0.70 to 0.80 | 0.7402, 0.7641 | 0.7405, 0.7627 | 0.7390, 0.7653 | met |
| ntf_zeros_real | model.zero_imag | at most 0 | 0 | 0 | 0 | met |
| ntf_zero_*_mismatch | model.zero_low, zero_high, 10 seeded samples at tt | 0.70 to 0.80 | 0.7372 to 0.7671 | | | met |
| ntf_zeros_real_mismatch | model.zero_imag, 10 seeded samples at tt | at most 0 | 0.0094 (sample 4) | | | missed, pending |
| comparator_noise | noise.noise_uv, low-noise setting (uV rms, estimate) | at most 300 | 263.5 | 246.6 | 288.2 | met |
| comparator_noise_stretch | noise.noise_uv | at most 200 (stretch) | 263.5 | 246.6 | 288.2 | missed, gates nothing |
| (printed) | noise.noise_fast_uv, fast setting (estimate) | | 1891 | 1614 | 2314 | |
| (printed) | noise.noise_test_uv, test setting (estimate) | | 201.3 | 163.6 | 270.8 | |
| comparator_decision | decision.delay_ns, 0.5 mV, worst setting | at most 25 | 14.85 | 21.96 | 12.61 | met |
| decision_outputs_hold | decision.reset_moves | at most 0 | 0 | 0 | 0 | met |
| sndr, sndr_stretch | model.sndr_db | at least 70 | | | | not built yet, pending |
| logic_bench, logic_reset, logic_*_slack, logic_routing | logic and flow benches | | | | | not built yet, pending |

Figures that the benches print beside their rows (same run): alpha 0.9529, 0.9581, 0.9463 and
sampling gain 0.9403, 0.9401, 0.9404 at tt, ss_cold, ff_hot; residue-pair weights a, b of
2.46, 9.85 (fast) and 2.83, 11.15 (low noise) at tt; test-mode noise at the converter's own
corner 152.3, 90.0 and 315.2 uV rms (testmode bench, estimate). The whole CI run took 52 minutes
on 8 cores; its longest bench run, convert at ss_cold, took 52 minutes of one core.

The last line of that run was SIGNOFF FAIL, since two of its misses were not yet on
signoff/pending; they are now, so the same figures give SIGNOFF OPEN. Nothing here is signed off.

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
