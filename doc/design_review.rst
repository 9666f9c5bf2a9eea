Design review
=============

Rows R1 to R8 are the cases that the first review of the plan found, T1 and T2 those of its
second review, both made by reading the plan and the specification; rows A are cases met while
the first circuits ran. Each row gives the failing case, its severity, what was changed or why
nothing was, and the bench or run that covers it now. No limit of the specification was eased
for any of them. Figures name their run; all come from schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A quadratic fitted to the closed-loop NTF turns complex or leaves 0.70 to 0.80 under small
       weight errors: with p1 = 0.74, p2 = 0.76, b 0.2 % high gives 0.750 +- 0.001j and b 1 % low
       gives 0.670 and 0.822, while the kit's PMOS mismatch moves the pairs' gm ratio by 3 to 7 %.
     - high
     - The zeros are taken as the eigenvalues of the integrator's own 2 x 2 state matrix, fitted
       open loop from a transient of the core with both array halves as load, so the comparator
       weights never enter. p1 and p2 sit 0.02 apart, so the fitted eigenvalues stay real and
       distinct. The weights show up only in the pole radius.
     - ``model`` bench rows ntf_zero_low, ntf_zero_high, ntf_zeros_real and their mismatch rows;
       unit tests of the fit on a known real and a known complex matrix (tests/test_model.py).
   * - R2
     - At ss, -40 C and 1.62 V the plain pfet_01v8 (about 0.94 V threshold) has no overdrive at
       VSG = 1.62 - 0.6 - 0.1 = 0.92 V, so a pair of them integrates for microseconds.
     - high
     - Input pairs are pfet_01v8_lvt at L = 0.35 um with the n-well on the pair's source, sized at
       ss_cold.
     - ``decision`` bench at ss_cold; ``convert`` and ``testmode`` at ss_cold.
   * - R3
     - A 4 pF integrating node charged to the rail costs 2 C_X VDD^2 = 26 pJ a low-noise decision,
       which breaks the 20 uW budget alone; a fixed tail pushes the pairs into strong inversion at
       ff, 125 C, where the noise reads 530 to 730 uV.
     - high
     - A dynamic-bias tail (a capacitor charged in reset) supplies the integration charge, so the
       integrating nodes stop near the latch threshold and the pairs end in weak inversion. The
       low-noise capacitance is sized at ff, 1.62 V, 125 C with low capacitors, plus 10 %.
     - ``convert`` power row at tt; ``noise`` row at 1.62 V, 125 C at every corner.
   * - R4
     - low_noise switched on the same edge as clk_cmp lets decision 9 start before the extra
       capacitance is on (bridge skew against the fast node's 0.4 ns trip), and a release with
       clk_cmp carries charge into the next frame.
     - medium
     - low_noise rises in the reset half of cycle 10 and falls at the start of cycle 12, half a
       cycle clear of decision 9's evaluation.
     - Timing of rtl/sar_logic.sv; logic bench (not built yet, listed in signoff/pending);
       ``convert`` row.
   * - R5
     - clk_cmp high through a plain buffer drives the NMOS reset and PMOS tail, so high would mean
       reset, every decision would be taken on a settling array and read one step late.
     - medium
     - clk_cmp high means evaluate at the core's port; the comparator makes its own internal
       polarities.
     - ``decision`` bench prints reset_moves (outputs that move while clk_cmp is low), held to 0 by
       the row decision_outputs_hold; ``convert`` row.
   * - R6
     - The array is 31 + 15/16 units against about 2.5 pF on the top plate, so the DAC full scale is
       +-1.2 alpha V with alpha near 0.95 to 0.96. A model that leaves alpha out reads a -1 dBFS
       sine about 4 % large, some 6 LSB rms off.
     - medium
     - The ``convert`` bench measures each capacitor's top-plate step and the sampling gain at the
       corner and gives the model both. Since T2 the span itself is 1.2 V or more, so the tone is
       set from the specified 1.2 V.
     - ``convert`` rows function_tt and function at every corner.
   * - R7
     - Stray capacitance on the LSB node lowers the LSB segment's gain: 12 fF costs 1 % and 51 uV in
       band, 25 fF costs 105 uV.
     - medium
     - The budget is 12 fF. The LSB node carries only the LSB capacitors' top plates, the bridge's
       top plate and one small reset switch; the bridge's bottom plate sits on the top plate. The
       measured steps give the segment's gain to the model.
     - ``convert`` (measured steps); ``testmode`` row.
   * - R8
     - Decisions 1 to 8 with about 2 mV of comparator noise add 41 uV in band, not 16 uV, so the
       stretch SNDR needs the fast setting near 1 mV.
     - low
     - Budget corrected; both settings are measured and the model will use both.
     - ``noise`` bench figures noise_uv and noise_fast_uv.
   * - T1
     - TEST only zeroed the residue pairs' inputs, so their noise still counted: about 2 mV at the
       signal pair on decisions 1 to 8 with no shaping. A level 0.6 LSB above a decision-8
       threshold converts wrong in about 8 % of conversions, 1.1 LSB from the input, against the
       1 LSB limit. Transient benches can't show it, since ngspice devices are silent there.
     - high
     - The comparator and core take residue_off, which opens the tail switches of the 3x and 12x
       pairs. The logic holds it high in test mode, together with reset, and keeps low_noise low.
       Decision time and noise are measured in that state.
     - ``decision`` bench (residue_off high is one of its settings); ``noise`` bench figure
       noise_test_uv (152.3 uV rms at tt in the testmode bench, a .noise estimate); ``testmode``
       row, which counts every code that this noise can reach.
   * - T2
     - The plan accepted a span of +-1.2 alpha V (about +-1.16 V) against the specified +-1.2 V,
       and every bench scaled to it. An input held at 1.19 V clips, its 28 mV residue charges v1
       and v2 until the comparator sum carries some 420 mV, and the next two samples come out
       about 35 and 29 LSB wrong. No row could fail, since the tone, the model and the test-mode
       line all used the reduced span.
     - high
     - Capacitor 5 (2 units) of each half samples the input on its bottom plate and goes to VCM
       once the top plate is held, which takes 2 units of input charge off the top plate. The
       input then reaches the top plate scaled by 1 - 2 Cu/Ctop while the steps scale by
       Carray/Ctop, so the span is 1.2 V Carray/(Ctop - 2 Cu). The top-plate stray measured 1.39
       to 1.81 units across the three corners, so 2 units keep the span at or above 1.2 V. The
       tone is now set from 1.2 V. A new row holds the span at every corner.
     - Row full_scale_span (``convert.span_v``, sum of the measured steps over the measured
       sampling gain, at least 1.2 V) at every corner: 1.2159, 1.2228 and 1.2072 V at tt,
       ss_cold and ff_hot in the sign-off run of commit f4da277 (schematic), against 1.1429 V at
       tt before the change; ``convert`` and ``testmode`` rows.
   * - A1
     - The plan says that the P half goes up when cmp_p wins. With cmp_p high for top_p above
       top_n, that step widens the difference and the conversion runs away.
     - high
     - The logic takes the P half down and the N half up when cmp_p wins (dn_p and up_n), which
       closes the loop.
     - ``convert`` row function_tt; logic bench (not built yet, listed in signoff/pending).
   * - A2
     - low_noise can only change on a clock edge, and the reset half of cycle 10 begins on the
       edge on which clk_cmp falls for decision 8, so it rises on that edge, against the plan's
       "never on the same edge as clk_cmp".
     - low
     - None in this cut. The logic latches decision 8 on that edge, before the change reaches the
       core through the bridge and two inverter pairs, and the comparator spends the whole reset
       half settling into the new setting. Decision 8 and 9 errors would show as code errors.
     - ``convert`` rows (code error against the model); the trip-point search of the
       characterisation switches low_noise in the same way.
   * - A3
     - The comparator remembers its previous decision: in the trip-point search at tt the
       low-noise trip point moved by 0.2 mV or more with the previous decision.
     - medium
     - None yet. The characterisation discards three decisions at the start of every ramp
       segment, and the memory is left in the measured code error. Listed in signoff/pending.
     - ``convert`` rows function_tt and function.
   * - A4
     - The .noise estimate holds the integrating stage only; the latch stages after it add noise
       referred to the signal pair with a gain of about 0.2 to 0.3, so the estimate reads low.
     - medium
     - None yet. Listed in signoff/pending. The figures are labelled estimates.
     - ``noise`` bench (integrating stage only).
   * - A5
     - At ss, 1.62 V and 125 C, a corner combination that sign-off does not run, the low-noise
       decision took 27.8 ns against the 25 ns limit (block simulation of core).
     - medium
     - None yet. Listed in signoff/pending.
     - ``decision`` bench run by hand at that combination.
   * - A6
     - The bootstrap's boost and gate nodes reach about 3.1 V against the substrate, above the
       plan's rule of no terminal pair above vdd (gate to bulk and junction of the main switch and
       its auxiliary devices). The channel keeps the oxide at about vdda while the switch is on.
     - medium
     - None yet. Not checked against the kit's reliability rules. Listed in signoff/pending.
     - Block simulation of bootstrap_switch.
   * - A7
     - The residue pairs' weights in the fast setting fall short of 3 and 12 and move with the
       corner: a = 2.46, b = 9.85 at tt, 2.71 and 10.85 at ss_cold, 1.96 and 7.70 at ff_hot, while
       the low-noise setting holds 2.83 and 11.15 to 11.30 (trip-point search of the ``convert``
       bench in the sign-off run, schematic). Decisions 1 to 8 then see less of the integrator
       sum than decision 9 does.
     - medium
     - None yet. The model takes both settings' weights from the corner, so the code error
       against it stays small; what it costs in SNDR waits for the model's SNDR. Listed in
       signoff/pending.
     - ``convert`` bench (printed a, b, a_low_noise, b_low_noise); the model's SNDR (not built yet).
   * - A8
     - Under mismatch the integrator fit can turn complex: seeded sample 4 at tt fits 0.7523 +-
       0.0094j, because a v2-to-v1 term of -0.0013 in the state matrix outweighs the 0.024
       spread of p1 and p2 (sign-off run of commit f4da277, schematic). The other nine samples
       fit real zeros from 0.7372 to 0.7671.
     - high
     - None yet; the source of the coupling is not found. Listed in signoff/pending.
     - ``model`` row ntf_zeros_real_mismatch.
   * - A9
     - Test mode misses 1 LSB at ss_cold: 1.1427 LSB, of which 0.8573 is the noiseless distance
       of one level from the line through the two end codes and the rest a level that decides
       0.142 mV from a threshold against 90 uV rms of comparator noise (same run).
     - medium
     - None yet. Listed in signoff/pending.
     - ``testmode`` row test_mode_linearity.

Run time
--------

The sign-off run of commit f4da277 (``make check`` on a clean clone, 8 cores) took 52 minutes of
wall time and 4.8 hours of CPU time. Its longest bench run, ``convert`` at ss_cold, took 52
minutes of one core: about 30 minutes of trip-point searches and 20 minutes of the whole
converter. ``model`` took 18 to 20 minutes a corner and ``testmode`` 17.
