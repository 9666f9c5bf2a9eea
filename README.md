# moistureadc

moistureadc is the main conversion channel of a low-power sensor-interface chip: a 9-bit
differential SAR ADC with second-order, fully passive noise shaping, converting at 500 kS/s for
70 dB SNDR in a 25 kHz band (OSR 10), on SKY130 1.8 V devices, from 1.62 to 1.98 V and -40 to
125 C. Full scale is ±1.2 V differential around a 0.6 V VCM. An input beyond full scale is
outside the specification and can leave the loop at the rails until rst_n or TEST resets the
integrators. The loop follows Li et al., "A 16.5-uW 73.7-dB-SNDR Second-Order Fully Passive
Noise-Shaping SAR ADC With a Hybrid Switching Procedure", Sections II-A to II-D.

Every block is on transistors. The core (comparator, integrator switches, C1 and C2) is drawn
by a script, passes DRC and LVS, and every bench simulates its capacitance extraction; the
sampler, the array and the wiring between blocks are schematics with junction areas and
estimated wire loads. On the drawn core the converter follows its model at all three corners
for a -1 dBFS tone whose 16 samples sweep from -1.061 to +1.067 V, one of which (-0.656 V)
leaves decision 2 near zero after a large decision 1. Decision 1 keeps the sign of +-1.15 V at
the pins, and a fast decision after a large one keeps the sign of its input against integrator
residues of up to 4 mV, at every corner (see Results and signoff/pending).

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

Figures come from the CI run of commit 47cef26 (`.ci/run` on a clean clone, which runs `signoff
run` of signoff/core.toml and signoff/moistureadc.toml). The core is simulated from its extracted
layout (capacitance only) and the other blocks from their schematics, except where a figure
says otherwise. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot
(ff, 1.98 V, 125 C, low R and C). Noise figures are .noise estimates of the clocked comparator,
at 1.62 V and 125 C for each process corner. The convert bench converts a -1 dBFS tone of
15.625 kHz whose 16 samples sweep from -1.061 to +1.067 V.

| row | bench figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt, function | convert.code_error_lsb (LSB rms against the model) | at most 1.5 | 0.4330 | 0.6614 | 0.4330 | met |
| power | convert.power_uw (vdda, vref, vcm; logic excluded) | at most 20 uW at tt | 39.17 | (29.22) | (74.50) | missed, pending |
| full_scale_span | convert.span_v (V) | at least 1.2 | 1.2677 | 1.2733 | 1.2613 | met |
| large_input_decision | large_input.wrong_decisions (decision 1 at +-1.15 V, four frames) | at most 0 | 0 | 0 | 0 | met |
| large_input_decision_ff_low_supply | the same at ff, 1.62 V, 125 C | at most 0 | | | 0 | met |
| second_decision | second_decision.wrong_decisions (decisions 1 and 2 after +-0.656 and +-0.772 V, integrators against the input) | at most 0 | 0 | 0 | 0 | met |
| second_decision_ss_hot | the same at ss, 1.62 V, 125 C | at most 0 | | 0 | | met |
| test_mode_linearity | testmode.inl_lsb (LSB, with noise-reachable codes) | at most 1 | 0.8010 | 0.7863 | 0.7965 | met |
| ntf_zero_low, ntf_zero_high | model.zero_low, zero_high | 0.70 to 0.80 | 0.7480, 0.7739 | 0.7446, 0.7743 | 0.7514, 0.7753 | met |
| ntf_zeros_real | model.zero_imag (discriminant printed) | at most 0 | 0 (6.7e-4) | 0 (8.8e-4) | 0 (5.7e-4) | met |
| ntf_zero_*_mismatch | model.zero_low, zero_high, 10 seeded samples at tt | 0.70 to 0.80 | 0.7479 to 0.7492, 0.7728 to 0.7741 | | | met |
| ntf_zeros_real_mismatch | model.zero_imag, 10 seeded samples at tt | at most 0 | 0 (discriminant 5.6e-4 to 6.8e-4) | | | met |
| comparator_noise | noise.noise_uv, low-noise setting (uV rms, estimate) | at most 300 | 410.22 | 383.01 | 458.13 | missed, pending |
| (printed) | noise.noise_fast_uv, fast setting (estimate) | | 1453.08 | 1433.95 | 1417.19 | |
| (printed) | noise.noise_test_uv, test setting (estimate) | | 285.19 | 265.36 | 300.58 | |
| comparator_decision | decision.delay_ns, 0.5 mV, worst setting | at most 25 | 17.85 | 24.667 | 16.20 | met |
| decision_ss_hot, decision_ff_low_supply | decision.delay_ns at ss and ff, 1.62 V, 125 C | at most 25 | | 30.7 | 23.53 | first missed, pending |
| decision_outputs_hold | decision.reset_moves | at most 0 | 0 | 0 | 0 | met |
| weight_ratio_a, weight_ratio_b | model.a_ratio, b_ratio (fast over low-noise) | 0.85 to 1.15 | 0.970, 1.092 | 0.960, 1.045 | 0.914, 0.927 | met |
| bootstrap_terminal_margin | bootstrap.margin_mv (schematic) | at least 0 | 33.5 | 27.4 | -146.2 (25.3 at 1.8 V) | missed at 1.98 V, pending |
| array_binary | array.step_ratio_error_pct (schematic) | at most 3 | 0.77 | 0.67 | 0.89 | met |
| core_decision | core_decision.delay_ns, core alone (signoff/core.toml) | at most 25 | 17.85 | 24.67 | 16.20 | met |
| sndr, sndr_stretch | model.sndr_db | at least 70 | | | | not built yet, pending |
| logic_bench, logic_reset, logic_*_slack, logic_routing | logic and flow benches | | | | | not built yet, pending |

The comparator's input offset, from the offset bench (trip point by bisection, no trim) on 10
seeded mismatch samples at tt: a mean of 5.39 mV and a sigma of 9.35 mV in the low-noise
setting, and 5.50 mV and 10.49 mV in the fast setting; every sample's trip points lie inside
the deck's 80 mV range. The two settings' offsets differ by 0.12 to 4.45 mV on one sample, and
samples 4, 8 and 9 (4.45, 3.36 and 3.46 mV) miss the row offset_setting_difference (at most
2.34 mV), which is pending. Without mismatch the offset is +0.02 mV (low noise) and -0.29 mV
(fast) at tt, and comparator_memory and comparator_memory_fast read 0 to 0.078 mV at the three
corners against 0.1. The drawn core measures core.area_um2 = 221,652 and core.wiring_fF =
7,049. Crossings of the specification's ranges, run outside sign-off (`make crossings`), are
recorded in doc/design_notes.rst. `.ci/run` on a clean clone of commit 47cef26 took 69.1
minutes of wall time on 8 cores and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the
converter, against an aim of 30 minutes. Its 61 bench runs spanned about 524 minutes from
first to last file, one core a run except the convert bench's two simulations side by side,
so it took somewhat more than 524 CPU minutes.

Nothing here is signed off; `make check` ends with SIGNOFF OPEN while these misses stand in
signoff/pending.

## Set-up

On a fresh machine, from the project's root:

    make sim      # builds the venv and the logic, runs the converter at typical and prints its figures
    make check    # the test command that CI runs: builds, lints, unit tests, the whole sign-off

`make check` prints signoff/pending, the list of every row and part not met or not built yet,
with its reason and figure.

## Tools

- `signoff`, the machine's sign-off command; the project's sign-off is `signoff run
  signoff/core.toml` (DRC, LVS and extraction of the drawn core) and `signoff run
  signoff/moistureadc.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
  that all that failed is on signoff/pending.
- KLayout's Python module (klayout.db, from requirements.txt) for layout/core.py, and Magic and
  Netgen as signoff runs them.
- ngspice (with d_cosim), Icarus Verilog, Verilator and Yosys, as the machine provides them.
- Python 3 with numpy, scipy and pytest, installed into build/venv from requirements.txt.
- The SKY130 kit under `$PDK_ROOT`.

## Layout of the project

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block: bootstrap_switch, cdac, comparator, integrator, core, adc_analog (wiring) |
| rtl/ | sar_logic.sv and the d_cosim wrapper sar_cosim.sv |
| benches/ | the convert, testmode, model, noise, array, offset, large_input and second_decision command benches; the decision, core_decision and bootstrap decks |
| model/ | the noiseless loop, the split-array weights and the state-matrix fit |
| layout/ | core.py, which draws the core into build/gds/core.gds (`make gds`) |
| scripts/ | plot_layout.py, which draws doc/plots/core_layout.png from the GDS |
| signoff/ | the locked limits, the two configurations (moistureadc, core) and the pending list |
| doc/ | design_review.rst (the review table), design_notes.rst (failures met, with cause and fix) |
| tests/ | unit tests of the model and the benches' measurements; tests/faults holds the planted faults |
