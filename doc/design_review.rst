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
     - Superseded by F1 and F8: the estimate now holds the second stage, the latch's input
       pair, its regeneration and the reset kT/C of each node. The figures are labelled
       .noise estimates.
     - ``noise`` bench.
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


Review of the first cut and of the drawn core
---------------------------------------------

Rows F are the cases that the review of the first cut found by reading its netlists and
running benches at corners and at crossings of the specification's ranges. Rows V are the
findings of the review of the single-path comparator and the drawn core, which copied the
core_decision deck with more nodes saved and nulled parts of the extraction (commit 374e4da,
about 33 CPU minutes). Rows W are cases found while the V rows were worked on. Rows J are the findings of the review of the join of the common sources, made before it was drawn, on copies of the converter's deck with a held input and on the offset and model benches, run by hand with the join added to the extraction of commit e2d3270 (about 52 CPU minutes). Row K0 is the fault of decision 1 near full scale; rows K1 to K4 are the findings of the review of its first drawn repair (a NAND3 of both residue tail gates closing the join after late in both settings, never committed), made with signoff sim runs of the noise, model, offset and decision benches on that core, rows K5 to K8 of the review of commit 1a028ff. Row K9 is the fault of a decision that follows a large one; rows L are the findings of the review of its repair with a 4 um XMjoin3 and the signal group's low-noise switch at 0.84 um (never committed), made on copies of the large_input and second_decision decks with the comparator's nodes saved and with signoff sim runs of the model, decision and offset benches on that core (about 90 CPU minutes). Unless stated otherwise, figures come from the sign-off run of commit
4a25acd (``signoff run`` of both configurations, every bench on the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Gain before the latch: with 2 mV on the signal pair the first stage's two sides stood
       only 0.49 to 0.59 mV apart when the latch fired, so the reset kT/C of x and the latch's
       own noise reached the signal pair multiplied by about 4, and the 288 uV estimate left
       both out.
     - high
     - A second dynamic gain stage (a pfet pair on x charging d) stands between x and the
       latch, and the noise bench refers the .noise of x, d and e and the reset kT/C of each
       node through gains measured in a transient. The row is still missed after three
       recorded attempts (288 uV with the first stage only, 462 uV with the first single path,
       402 to 408 uV on the schematic with the second stage). With the bench's method
       corrected (V6) it reads 415.4 and 467.1 uV at tt and ff (1.62 V, 125 C, signoff sim of
       the noise bench at commit 41f1afd, extracted core), against 388.6 and 431.0 uV with
       the earlier method.
     - Row comparator_noise; ``noise`` bench; listed in signoff/pending.
   * - F2
     - Two paths: decisions 1 to 8 and decision 9 had their own fingers and latches, whose
       offsets differ by 50 to 90 mV rms against the 2.34 mV that decision 9 can move.
     - high
     - One set of fingers, one second stage and one latch serve both settings; the low-noise
       setting adds capacitance, a stronger tail and time. No redundant decision or
       sub-binary step was added: the frame has no spare cycle and the array no spare
       capacitor, so the difference that remains stands against decision 9's step.
     - Row offset_setting_difference (offset deck, 10 seeded samples at tt): missed on the
       extracted core, 4.2 to 11.9 mV on seven samples and a fast trip point beyond 80 mV on
       three; listed in signoff/pending with offset_redundancy.
   * - F3
     - The weights were read with int1 and int2 driven through 1 kOhm, while in the converter
       they float and move with the comparator's kickback.
     - medium
     - The weights are fitted from the first stage in the converter's own frames, with the
       residue nodes floating and the frame's real sequence of decisions. On the extracted
       core they read a = 4.12, b = 21.3 in the fast setting against 3.15 and 12.6 in the
       low-noise one at tt (V9).
     - ``model`` and ``convert`` benches (printed a, b per setting); rows weight_ratio_a and
       weight_ratio_b.
   * - F4
     - The span cleared 1.2 V by 7 mV at ff_hot, while an offset moves the clipping point by
       about 5.6 mV rms.
     - medium
     - Capacitors 5 and 4 (three units) now sample the input on their bottom plates. The span
       reads 1.2677, 1.2732 and 1.2611 V at tt, ss_cold and ff_hot and 1.2677 to 1.2679 V on
       the 10 mismatch samples.
     - Row full_scale_span; ``model`` bench prints span_v on every sample.
   * - F5
     - The test-mode line ran through the end codes, whose quantisation alone put a level 0.86
       LSB off it.
     - medium
     - The testmode bench finds the first and last transition levels by a search in test
       mode and draws the endpoint line through them, counting every code that the
       test-setting noise can reach. It reads 0.632, 0.705 and 0.302 LSB at tt, ss_cold and
       ff_hot, so the row is met.
     - Row test_mode_linearity; unit tests in tests/test_testmode.py (ideal quantiser, known
       bow, both orders, missing and garbled input).
   * - F6
     - Zeros under mismatch: one sample fitted 0.7523 +- 0.0094j.
     - high
     - The cause was the fit, which assumed that the integrator started from zero; it now
       starts from the measured state. p1 and p2 moved to 0.72 and 0.78 (C1 83 and C2 106
       units a side). The bench prints the discriminant beside the zeros: on the extracted
       core it reads 8.5e-4 at tt, 1.04e-3 at ss_cold and 1.69e-3 at ff_hot, and 7.1e-4 to
       9.2e-4 on the 10 samples, all real. The extracted core's v2-to-v1 term of -0.0025
       (against -1.7e-5 on the schematic) has taken three quarters of the margin.
     - Rows ntf_zeros_real and ntf_zeros_real_mismatch; unit tests of the fit.
   * - F7
     - Crossings of the specification's ranges were never run.
     - medium
     - Each block's shortest bench ran once at ss, 1.62 V, 125 C, at ff, 1.62 V, 125 C and
       with the passives against the transistors (doc/design_notes.rst, "Crossings"). The
       decision misses at ss, 1.62 V, 125 C and with high passives at ff; the bootstrap
       misses with high passives at ff. Two rows now hold the decision at 125 C and 1.62 V;
       the misses stand in signoff/pending.
     - Rows decision_ss_hot and decision_ff_low_supply; ``make crossings``
       (signoff/crossings.toml) for all four; the passives misses listed.
   * - F8
     - The .noise estimate left out the latch stages.
     - medium
     - The bench adds d's and e's .noise, the latch's regeneration (from a held-latch .noise
       deck, with the time constant and out's gain fitted from the transient) and the reset
       kT/C of x, d and e, each referred through the gain measured at its hand-over, in every
       setting. The regeneration adds 1.3 % (tt) and 1.8 % (ff) in power to the low-noise
       figure (1.62 V, 125 C, commit 41f1afd).
     - ``noise`` bench; tests/test_noise.py.
   * - F9
     - The fast setting's weights (1.96, 7.70 at ff_hot) differed from the low-noise ones
       (2.79, 11.0).
     - medium
     - Both settings share the fingers now. On the schematic their ratios read 0.93 and 0.95;
       on the first extraction 1.31 and 1.70 at tt (V9). With the tail switches moved below
       the first stage and the two small groups' fast switches widened, they read 0.939 and
       0.990 at tt, 0.962 and 1.011 at ss_cold and 0.986 and 0.990 at ff_hot (signoff sim of
       model, commits f72c3c9 and 80537e5, extracted), against 0.85 to 1.15.
     - Rows weight_ratio_a and weight_ratio_b.
   * - F10
     - The low-noise trip point moved 0.2 mV with the previous decision, the tail was 37 to
       79 mV short at the end of reset and x_ln reached 0.52 V at ff_hot.
     - medium
     - A trip-point deck measures each setting's trip point after a decision on +100 mV and
       after one on -100 mV. On the extracted core the low-noise trip point moves 0.117 mV at
       tt and 0.313 mV at ss_cold, the fast one 0.195 and 2.34 mV. The node that keeps it is
       int2: the top plates couple to int2 by 9.27 fF a side in the extraction of commit
       4a25acd, the bench's step from the first decision's input to the test input moves
       int2, and the reset switches (about 25 ns on C2 at ss_cold) have not restored it when
       the decision starts. With that coupling nulled in a copy of the extraction the
       memory at ss_cold fell to 0.039 mV fast and 0.117 mV low-noise (design notes, "The trip
       point remembers a large previous decision"). Shield tracks beside the top plates'
       tracks, a diffusion of its own for each signal unit and top trunks on m4 bring the
       coupling to 1.31 fF (commit 924457c); the memories then read 0.039 and 0.078 mV at
       ss_cold, 0.039 and 0 mV at tt and 0.039 and 0.039 mV at ff_hot (fast and low-noise,
       signoff sim of offset, commits 9ff791f and d60e391, extracted), against 0.1 mV.
     - Rows comparator_memory and comparator_memory_fast (offset bench).
   * - F11
     - The comparator's offset was never reported.
     - low
     - The offset deck prints each setting's offset on 10 seeded samples at tt; the README
       quotes their mean and sigma (low noise -1.0 and 16.4 mV on the seven samples it
       resolves). The deck now fails where a trip point lies beyond its range instead of
       printing the range's end.
     - ``offset`` bench.
   * - F12
     - The bootstrap's boost and gate nodes reach about 3.1 V, checked against no rule.
     - medium
     - Every device of bootstrap_switch is held to the kit's limit of 1.95 V for its 1.8 V
       devices (doc/design_notes.rst, "Bootstrap terminal voltages were checked against no
       rule of the kit"). The margin is positive at tt and ss_cold and at ff_hot with 1.8 V,
       and -146 mV at ff_hot with 1.98 V, where the supply itself is above the kit's limit.
     - Rows bootstrap_terminal_margin and bootstrap_terminal_margin_ff_1v8; listed in
       signoff/pending.
   * - F13
     - The whole CI took 56 minutes against the 30-minute aim.
     - medium
     - Transients run on KLU, the converter without its short-step grid, and the weights come
       from the converter's own frames. The drawn core's extraction made every transient
       slower. The offset search is now a command bench that keeps one ngspice loaded, runs on
       KLU and starts each later search near an earlier trip point, in 4.9 to 7.9 CPU minutes
       a run instead of 12 to 14; the convert and testmode benches run their independent
       simulations side by side. See "Run time".
     - The CI run's own time; listed in signoff/pending.
   * - F14
     - The core was not drawn.
     - high
     - layout/core.py draws it (common-centroid 1, 3 and 12 unit groups with dummies, C1 and
       C2 as unit arrays with dummy rings, mirrored p and n sides, guard rings, one substrate
       ground). DRC is clean and LVS matches in signoff/core.toml; every bench of the
       converter simulates the capacitance extraction.
     - signoff/core.toml (drc, lvs, pex, row core_decision); core.area_um2 and
       core.wiring_fF.
   * - F15
     - Faults: none planted for the layout or the array.
     - medium
     - tests/faults/missing_finger.patch leaves one 12x finger out of the drawn first stage
       (caught by LVS); tests/faults/cdac_miscount.patch miscounts a cdac capacitor (caught
       by row array_binary).
     - The faults checks of both configurations.
   * - V1
     - The timer ramp swings past both rails in every decision: 2.35 and -0.62 V at tt on the
       extracted core, so the NOR's pfet and the ramp's pfet see about 2.4 V against 1.98 V.
     - high
     - None yet. The long nfet's channel charge (about 34 fF of gate against about 10 fF of
       ramp) lifts and then pulls the ramp; a ramp capacitor several times the channel's
       would stop it.
     - Listed in signoff/pending (comparator_ramp_swing).
   * - V2
     - The latch outputs start above vdda and unequal: evaluate couples 7.55 fF to out_p and
       7.22 fF to out_n, and the run NAND loads out_p on its middle nfet and out_n on its
       bottom one. This is the extracted core's systematic offset of about +0.5 mV, which
       decides every 0.5 mV test one way where the gain before the latch is low.
     - high
     - Two half NANDs with swapped inputs, and outputs held at vdda until the timer fires,
       were tried on a redrawn core and lost the fast decisions at every corner, so neither
       was kept. The run NAND and its inverter are now drawn symmetric about the axis with the
       same circuit, the latch outputs' bridges sit in the middle of the nest and evaluate
       takes the outer tracks: evaluate couples 1.511 fF to each output, run_b 0.447 fF to
       each, and every coupling of out_p matches out_n's within 0.03 fF. core_decision then
       reads 17.83, 24.83 and 16.13 ns at tt, ss_cold and ff_hot (sign-off run of
       signoff/core.toml, commit 4cf63ed).
     - Rows comparator_decision and core_decision.
   * - V3
     - At ff_hot the first stage's x rose to 0.70 V against common sources at 0.77 V, the
       fingers reached triode and x_p and x_n were joined, so the gain to d fell to 0.04.
     - high
     - The timer's ramp nfet is now 6 um long (9.5 before) and the low-noise ramp capacitor
       4.2 um square (2.8 before), so the fast integration ends at about 4.4 ns at ff_hot
       with x near 0.51 V (scratch runs of core_decision on the extraction). The converter
       still fails at ff_hot (V9).
     - Row core_decision at ff_hot; row function.
   * - V4
     - Power: a fast decision draws 3.2 to 3.9 pC on the extracted core against 1.2 to 1.4 pC
       on the schematic, about 2.1 pC of it wiring (evaluate, the common sources, gate
       drivers). The converter reads 34.5 uW at tt against 20 uW.
     - high
     - None yet. The drivers and their nets must move next to the rows they drive, and the
       common sources' 868 fF must shrink.
     - Row power; listed in signoff/pending.
   * - V5
     - The decision misses at 1.62 V and 125 C: 31.5 ns at tt on the extracted core (commit
       374e4da), where the noise row is taken.
     - medium
     - Row decision_ss_hot and decision_ff_low_supply hold the process corners' crossings.
     - Rows decision_ss_hot and decision_ff_low_supply.
   * - V6
     - The noise bench takes the fast and test x windows from d's coupled rise (2.14 and 2.57
       ns against about 6.6 ns), lengthens the x window as if x went on integrating, reads
       gains from +0.5 mV only (3 to 5 % low) and takes an e "gain" that is the latch's own
       imbalance.
     - medium
     - Each setting now runs +0.5 and -0.5 mV and takes every gain from the difference; the
       x window ends at late and starts where x has risen by 1 % of vdda (the window that
       x's gain growth implies agrees within 13 %); x is lengthened only by its measured gain
       growth after late (fast setting: 0.129 to 0.192); d and e end at the hand-over (out's
       common mode 5 % down) and e is read there. All three settings' figures rose: low-noise
       415.4 and 467.1 uV, fast 1593.5 and 1589.8 uV, test 250.5 and 267.0 uV at tt and ff,
       1.62 V, 125 C (commit 41f1afd, extracted).
     - ``noise`` bench; tests/test_noise.py (stage edges, paired gains, regeneration fit, x
       window, garbled inputs).
   * - V7
     - e reaches 2.04 V and cmp_n 2.03 V at ff_hot, and d -0.05 V (extracted).
     - medium
     - None yet. With the latch outputs balanced (V2) out_p and out_n reach 2.075 V at ff_hot
       instead of 2.26 V (copy of core_decision, extraction of commit 4cf63ed), still above
       1.98 V.
     - Listed in signoff/pending (comparator_latch_swing).
   * - V8
     - The common sources float through reset, so the first fast decision after a low-noise
       one has 1.67 times the usual x difference at tt.
     - low
     - Judged a weight change at first. At large inputs it is the converter's failure (W2):
       cs1 keeps the low level that decision 1 pulls it to, and decision 2 starts with the
       signal pair starved.
     - ``convert`` and ``model`` weights; row function.
   * - V9
     - On the extracted core the converter breaks down at ss_cold (113.8 LSB rms from frame 10
       on) and ff_hot (233.8 LSB rms), while tt reads 1.25 LSB. The fast weights read a =
       4.28, b = 23.1 at ss_cold against 3.21 and 13.0 in the low-noise setting, so decisions
       1 to 8 carry nearly twice the residue that the loop was designed for. The signal unit's
       common source cs1 carries 167.5 fF of wiring for one unit, cs3 256.7 fF for three and
       cs12 444.4 fF for twelve, and each unit's fast tail switch supplies about 6 uA, so the
       signal unit is the last to start (a hand estimate from the extraction).
     - high
     - The tail switch rows now sit just below the first stage, so cs1, cs3 and cs12 carry
       43.8, 39.2 and 24.8 fF a unit, and the signal group's fast switch is 0.46 um wide and
       the first residue group's 0.45 um, against 0.42 um (commit f72c3c9). The weight
       ratios are met (F9) and convert reads 0.61 LSB rms at tt, but the converter still
       breaks down at ss_cold (110.75) and ff_hot (108.28) above 602 and 756 mV of input
       (signoff sim of convert, commit 80537e5, extracted). The cause left is W2.
     - Rows function, weight_ratio_a and weight_ratio_b; function listed in signoff/pending.
   * - W1
     - The offset deck's 0.05 ns step limit misjudged a trip point at ff_hot: at 0.625 mV it
       decided high where runs at 0.025 ns decided low, so the deck read the fast memory as
       0.078 mV there.
     - medium
     - The offset bench keeps a 0.1 ns limit and adds 10 ps steps through the whole
       evaluation of the decision under test, checked against 0.025 ns runs at the cells
       where the limits disagreed. It reads 0.117 mV fast memory at ff_hot (signoff sim of
       offset, commit 8325b34, extracted).
     - ``offset`` bench; tests/test_offset.py; row comparator_memory_fast.
   * - W2
     - The converter runs to the rails above about 600 mV of input at ss_cold (750 mV at
       ff_hot). Decision 1 pulls the signal group's common source cs1 down to 0.658 V through
       the finger whose top plate stands at 0.258 V; cs1 floats through reset, where the
       fingers can only pull it lower, so decision 2 starts with cs1 0.26 V below cs3 and cs12
       and the signal pair passes almost no current for the 10 ns that its 6 uA switch needs.
       With 103 mV on the top plates x_p and x_n stood 0.85 mV apart, and int1 weighted by a
       set the decision.
     - high
     - An lvt pfet joins cs1 to cs12 while clk_cmp is low, gated off in test mode, so the
       signal group starts every decision from the residue groups' level. The change to the
       first stage was reviewed before it was drawn (rows J1 to J4). Found in a transient of
       the whole converter at ss_cold with 750 mV held at its input (copy of the convert
       bench's deck, extraction of commit 80537e5, nodes saved).
     - Rows function_tt and function (convert bench at the three corners).
   * - W3
     - With the offset gone, every decision at ss, 1.62 V, 125 C follows its input, but the
       low-noise decisions take 30.65 ns (fast 19.0, test 17.35).
     - medium
     - None yet; how the time divides between the timer, the second stage and the latch was
       not measured.
     - Row decision_ss_hot; listed in signoff/pending.
   * - J1
     - Review of the join (two minimum transmission gates, cs1 and cs3 to cs12, added by hand
       to the extraction of commit e2d3270): at ss_cold with 750 and 884 mV held, cs1 still
       starts decision 2 0.16 V below cs3 and cs12, since a minimum gate barely conducts at
       0.9 V with 1.62 V and -40 C. Every decision still followed its input in these decks, at
       all three corners.
     - medium
     - The join is an lvt pfet 1 um by 0.35 um (about 25 kOhm there); the sources then start
       within 1 mV of each other in the same deck.
     - Copies of the convert bench's deck with 750 mV held at ss_cold and ff_hot; rows
       function_tt and function.
   * - J2
     - Review of the join: in test mode cs3 and cs12 are never recharged, so the join shares
       their low level into cs1, and x_p - x_n falls by 9 to 22 % at ss_cold with 1.08 V held.
     - medium
     - The join's gate is a NAND of evaluate_b and residue_on, so it stays open in test mode.
     - Row test_mode_linearity (testmode bench).
   * - J3
     - Review of the join: b_ratio moved from 1.019 to 1.082 at ss_cold (model bench run by
       hand on the patched extraction). With the lvt joins on both sources, drawn, it read
       1.208 against 1.15.
     - medium
     - cs3 is no longer joined and the signal group's fast switch is 0.50 um wide (see the
       design notes' entry on the common starting level). The model bench reads b_ratio
       1.071, 1.089 and 0.972 at ss_cold, tt and ff_hot, with real zeros.
     - Rows weight_ratio_a, weight_ratio_b, ntf_zeros_real (model bench).
   * - J4
     - Review of the join: the hand-patched netlist carried no wire load for the join's nets.
       Power and noise were not run in the review.
     - low
     - The join is drawn, so its wiring is in the extraction that every bench simulates.
     - signoff/core.toml (drc, lvs); the whole sign-off.
   * - K0
     - At ff, 1.98 V, 125 C decision 1 came out wrong beyond about 0.95 V (cs12 lifted both x
       nodes after late), and the loop locked: convert 221 LSB rms.
     - high
     - cs1 joined to cs12 after late in the fast setting (design notes).
     - Rows large_input_decision, large_input_decision_ff_low_supply, function_tt, function.
   * - K1
     - First repair: noise_uv at tt, 1.62 V, 125 C rose from 414.71 to 419.15 uV. x started
       0.24 ns later in the low-noise setting and its window fell from 12.69 to 12.33 ns.
     - high
     - The join closes after late in the fast setting only, the low-noise tail gates carry no
       join input, ramp_ln is 4.23 um, and the set-reset latch path is faster: 413.47, 386.17 and
       461.27 uV at tt, ss and ff, low-noise decision at ss, 1.62 V, 125 C 30.7 ns.
     - Rows comparator_noise, decision_ss_hot (noise and decision benches, signoff sim of
       commit 1a028ff and of its sizes).
   * - K2
     - First repair: a_ratio read 0.852 at ff, 1.62 V, 125 C (model bench, 0.50 um signal fast
       switch), near the 0.85 bound, a crossing that sign-off does not run.
     - medium
     - The signal fast switch is 0.49 um. The model bench then reads a_ratio 0.887 and b_ratio
       0.921 there, with real zeros (signoff sim of model at ff_hot with vdd 1.62 V, commit
       1a028ff, extracted).
     - Row weight_ratio_a at the three corners; the model bench at ff_hot with vdd 1.62 V, run
       by hand.
   * - K3
     - First repair: offset and memory at tt held (setting difference 0.293 mV, memory 0.039 and
       0 mV, offset bench without mismatch); the offset bench at ff_hot timed out in the review
       and gave no figure there.
     - low
     - None needed at tt; ff_hot is left to the sign-off run.
     - Rows offset_setting_difference, comparator_memory, comparator_memory_fast (offset bench).
   * - K4
     - First repair: the decision at ff, 1.62 V, 125 C took 23.04 ns, and the comparator's
       charge a decision fell by about 2.0 uW at 500 kS/s, since evaluate_b no longer drove the
       join.
     - none
     - None; the later enable puts about 0.7 uW back on evaluate_b.
     - Row decision_ff_low_supply; row power (convert bench).
   * - K5
     - Commit 1a028ff: the join opens after the tail switches start, by 1.95 ns in the low-noise
       setting and 0.60 ns in the fast setting at ss_cold (0.71 and 0.24 ns at ff_hot), while
       cs1 and cs12 charge up together. Commit c17219a opened it at 5.7 ns. The share of this
       in the weights was not separated.
     - medium
     - None: the join_en path is one gate longer than the tail gates' and carries 143 fF. The
       weights include the overlap: a_ratio 0.909 and 0.974, b_ratio 0.920 and 1.049 at ff_hot
       and ss_cold, real zeros. The join's comment now says so.
     - Rows weight_ratio_a, weight_ratio_b, ntf_zeros_real (model bench); copies of the
       decision deck with nodes saved at ss_cold, ff_hot and ff, 1.62 V, 125 C.
   * - K6
     - Commit 1a028ff: join_b's edges kick cs1 against cs12 by +13.6 to +18.6 mV (fast start),
       +6.2 to +7.6 mV (low-noise start) and -8 to -9 mV (after late); x's difference at late
       for 0.25 mV moved from 0.055 to 0.051 mV (fast, ss_cold). join_en's fall dips gate_res_f
       and gate_test to 1.46 and 1.44 V with the tail at 1.49 V, so those switches stay off.
     - low
     - None; the kicks are common to both sides of the signal pair. Their effect through
       mismatch was not measured in the review.
     - Rows offset_setting_difference, comparator_memory (offset bench with mismatch samples).
   * - K7
     - Commit 1a028ff: the latch outputs carry 54.68 and 54.66 fF; the losing output dips to
       0.886 V at ss_cold without setting the latch; both cmp outputs are low together for 0.18
       to 0.25 ns during a flip, more than 40 ns before the logic samples; the held output
       moves 62 mV through reset. A low_noise rise on the same instant as clk_cmp's fall leaves
       join_b below 4 mV.
     - none
     - None needed. Decision times 24.67 ns at ss_cold, 16.20 ns at ff_hot and 23.53 ns at ff,
       1.62 V, 125 C.
     - Rows comparator_decision, decision_outputs_hold, decision_ff_low_supply.
   * - K8
     - Commit 1a028ff: with +-1.15 V at ff_hot x leads by 55 mV at late, by 38 mV when the join
       closes 0.84 ns later, and by no less than 31.7 mV before the decision. At ss_cold the join
       closes 1.9 ns after late; the lead there was not probed, and the bench decides right.
       The charge a period moves by -0.06 to -0.08 pC (fast) and +0.16 to +0.22 pC
       (low-noise), about -0.3 uW in all at 1.62 V.
     - none
     - None needed.
     - Rows large_input_decision, large_input_decision_ff_low_supply; row power.
   * - K9
     - At ss_cold a fast decision 2 after a large decision 1 followed int1 and int2, not the
       input: cs1 and cs12 drained with the lower plate's finger after late, cs3 did not.
       second_decision 3 wrong.
     - high
     - cs3 joins cs12 through XMjoin3 (design notes).
     - Rows second_decision, second_decision_ss_hot, function_tt, function.
   * - L1
     - Review of the 4 um join: decision 1 at +-1.2 V at the pins. Every frame right at ff_hot,
       ff, 1.62 V, 125 C, ss_cold and both passives crossings, with x leading by 18.8 to 55.7 mV
       at late.
     - none
     - None needed.
     - Rows large_input_decision, large_input_decision_ff_low_supply; copies of the large_input
       deck at +-1.2 V.
   * - L2
     - Review of the 4 um join: the second_decision cases at ff, 1.62 V, 125 C and both passives
       crossings decide right. The thinnest lead is +0.10 mV at late at ss_cold, on -16.4 mV.
       Without XMjoin3 case 2 at ss_passives_low was wrong as well.
     - none
     - None needed.
     - Rows second_decision, second_decision_ss_hot; second_decision in ``make crossings``.
   * - L3
     - Review of the 4 um join: a_ratio fell from 1.009 to 0.955 at tt and from 0.974 to 0.927
       at ss_cold, and zero_high at ff_hot rose from 0.7743 to 0.7811.
     - low
     - None; the fast setting's residue weights were set by cs3 starting higher than cs1. The
       rows hold with the committed sizes (see Results in the README).
     - Rows weight_ratio_a, weight_ratio_b, ntf_zero_high and their mismatch rows (model bench).
   * - L4
     - Review of the 4 um join: join_b's low-noise closing edge moves cs1, cs3 and cs12 by -19.6,
       -12.1 and -9.3 mV at ss_cold, each common to both sides of its pair. The effect through
       finger mismatch was not simulated.
     - none
     - None needed.
     - Rows offset_setting_difference, comparator_memory (offset bench with mismatch samples).
   * - L5
     - Review of the 4 um join: after a large sampled input decision 1 starts with cs1 below
       cs3 and cs12 (0.280, 0.445 and 0.427 V at ff_hot, +-1.2 V), since the sampling phase
       drains cs1 faster than the join refills it.
     - low
     - None; decision 1 keeps at least 18.7 mV at late. The join's comment says so.
     - Rows large_input_decision, large_input_decision_ff_low_supply.
   * - L6
     - Review of the 4 um join: a low-noise decision 2 right after the large decision 1 decides
       right at ss_cold and ff_hot (x leads by 3.40 mV at late on -16.4 mV at ss_cold).
     - none
     - None needed.
     - Copies of the second_decision deck with low_noise raised before decision 2.
   * - L7
     - Review of the 4 um join: the fast decision at ss_cold took 24.719 ns against 24.667.
     - low
     - None; any more load on the tail gates' nets costs this margin.
     - Row comparator_decision (decision bench).
   * - L8
     - Review of the 4 um join: with int2 at +0.1 mV, decision 2 on -16.4 mV turns at int1 near
       5.0 mV at ss_cold, a residue weight near 3.0 against a fitted a_fast of 2.76.
     - none
     - None; decision 2 follows the weighted sum within about 10 %.
     - Copies of the second_decision deck with int1 stepped.

Run time
--------

The sign-off run of commit 4a25acd (``signoff run`` of both configurations in the working
tree, on 8 cores shared with crossing runs and a review's runs) took 74 minutes of wall time
and 479 CPU minutes; the CI run of commit 374e4da took 58 minutes. The table gives each bench
run's minutes from its first to its last file in that run; each run uses one core, so these are
close to its CPU minutes, stretched where more runs than cores were active. ``.ci/run`` on a
clean clone of commit f4b7442, with the offset deck widened, took 61 minutes of wall time and
428 CPU minutes on 8 cores and ended SIGNOFF OPEN for both configurations; the same on commit
74a9ba7 took 79 minutes and 556 CPU minutes, with the offset deck's runs the last to finish.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Other runs
   * - convert
     - 34.7
     - 36.2
     - 32.1
     -
   * - testmode
     - 45.9
     - 48.8
     - 43.2
     -
   * - model
     - 9.2
     - 9.3
     - 7.0
     - 7.2 to 8.5 for each of the 10 samples
   * - offset
     - 12.5
     - 13.7
     - 12.5
     - 11.9 to 13.4 for each of the 10 samples
   * - decision
     - 7.1
     - 7.5
     - 7.5
     -
   * - noise (1.62 V, 125 C)
     - 4.1
     - 4.5
     - 4.3
     -
   * - bootstrap
     - 1.2
     - 1.1
     - 1.2
     - 1.3 at ff_hot with 1.8 V
   * - array
     - 0.4
     - 0.6
     - 0.4
     -
   * - core_decision (signoff/core.toml)
     - about 1.3
     - about 1.3
     - about 1.3
     -

The critical path is testmode, so the whole run cannot go below about 50 minutes on 8 cores
until that bench is cheaper. The extracted core made every transient slower (the core_decision
deck took 38 to 39 s on the schematic and 76 to 82 s on the extraction, review runs of commit
374e4da). The offset deck grew from
10 to 12 bisection steps a search when its range was widened to 80 mV (the trip points of 5 of
the 10 samples lay beyond the old 20 mV range, which the deck had reported as offsets of 20 mV).
The 30-minute aim is missed and listed in signoff/pending.

Since that run the offset search is a command bench that keeps one ngspice loaded, runs on KLU
and starts each later search near an earlier trip point: 5.0 CPU minutes at tt, 6.8 at ss_cold
and 4.9 at ff_hot, and 6.6 and 7.9 on samples 1 and 10 (signoff sim of offset, commit 8325b34).
The convert bench characterises its corner while its converter runs (12.8 minutes of wall time
and 17.2 CPU minutes at tt, commit 5ba09f7), and the testmode bench estimates its noise while
its search runs (30.9 minutes of wall time at tt). The noise bench now runs each setting at both
signs and takes 6.9 to 7.3 CPU minutes a corner (commit 41f1afd). The CI run of commit
e2d3270 (.ci/run on a clean clone, 8 cores) took 2508 s, about 42 minutes, and passed;
testmode stays the critical path at about 27 minutes of wall time a corner (two whole-staircase
transients of about 13 and 14 minutes one after the other). A version that converts one probe
at each end in its first pass and splits the later passes over two decks side by side took
23.7 minutes of wall time and 40.6 CPU minutes at tt (signoff sim of testmode, branch commit
003a70c, extracted, inl_lsb 0.7514); it was not run at ss_cold or ff_hot and is not part of
the bench. The CI run of commit 87050a1, with the common sources joined, took 66.5 minutes of
wall time and 508 CPU minutes on 8 cores and passed (SIGNOFF PASS for the core, SIGNOFF OPEN
for the converter); the ten offset samples finished last. The 30-minute aim is still missed.

In the CI run of commit 4e032d8 (75.2 minutes of wall time, 562 CPU minutes on 8 cores shared
with a review's runs) the convert bench, with its tone now sweeping both peaks, took 30.9, 33.6
and 29.1 minutes from its first to its last file at tt, ss_cold and ff_hot, with the converter
and the characterisation side by side. The new large_input bench took 1.1 to 1.5 minutes a run.
The converter's time-out is 90 minutes, since one ss_cold run on a loaded machine took more than
50.

In the CI run of commit 47cef26 (69.1 minutes of wall time on 8 cores; its 61 bench runs
spanned about 524 minutes from first to last file, somewhat less than its CPU minutes, since the
convert bench runs two simulations side by side) the convert bench took 27, 29 and 25 minutes from its first to its last file at tt,
ss_cold and ff_hot. The new second_decision bench, four short decks one after another, took
2.5 to 2.9 minutes a run, and the large_input bench 1.3 to 1.5.
