Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix. Entries are
grouped by block, oldest first.

Benches
-------

Differential measures of inner nodes found nothing
   ``meas tran x find v(xadc.top_p,xadc.top_n)`` stops with "no such vector": ngspice's measure
   does not take the two-node form of hierarchical nodes. Each difference is now a vector
   (``let dtop = v(xadc.top_p) - v(xadc.top_n)``) that the measures read.

The whole-converter run took over 20 minutes
   With ``tran 0.1n`` the largest time step is 0.1 ns, so 36 us of conversion takes 360,000
   points whatever the circuit does. With a 1 ns or 2 ns limit the step control still resolves
   every edge (sources and bridges set breakpoints), but see the next note.

Decisions near balance came out at random
   With the trapezoidal rule the latch rings at its balance point and picks a winner of its own;
   with Gear and steps of 1 to 2 ns it stays balanced for tens of nanoseconds or decides wrong. A
   trip-point search at tt disagreed with a 50 ps reference by more than 1 mV. Tighter truncation
   error (trtol 0.5, vntol 1 nV) helped the 0.5 mV decision bench but not the trip search. The
   benches now use Gear, a 2 ns step limit, and a source on a node of its own whose breakpoints
   every 0.1 ns cover the first 15 ns (fast) or 30 ns (low-noise and test) of each evaluation;
   ngspice cuts the step to a tenth of the breakpoint spacing after each breakpoint. That grid
   reproduced the 50 ps reference decision for decision in a 48-decision trip search, at half
   its run time. A grid of 0.2 or 0.3 ns did not.

The first decisions of a trip-point ramp disagreed with the later ones
   A comparator that has sat idle, or has just changed setting, makes its first decision or two
   from an unsettled state. Every ramp segment now starts with three decisions that are not read.

LSB capacitors showed no step in the array characterisation
   The first characterisation moved one capacitor at a time and returned it to VCM. The LSB node
   is held at VCM while capacitor 8 rests on VCM (the cdac's reset of its floating node), so the
   LSB capacitors moved nothing. The characterisation now moves the capacitors as a conversion
   does: capacitor 8 first, then each of the others, each staying where it went.

Test-mode linearity missed the comparator's noise
   ngspice devices are silent in a transient, so a test-mode bench that only reads codes can
   never see a decision that noise turns. The testmode bench now also runs the comparator's
   .noise estimate in the test setting at the same corner, reads the differential top plate
   before every decision, and counts, for every decision closer than 5 sigma to its threshold,
   the code that the other decision gives. It is a command bench, since it runs both.

Trip-point ramps at ss_cold and ff_hot missed the trip point
   The samplers were on from time zero to the end of a 9 us ramp. Their bootstrap capacitors
   start empty, so at ss, -40 C the switch gate sat at 1.40 V with the input at 0.6 V and the top
   plates lagged the ramp by several mV (a 1.5 us excerpt of the ss_cold deck); at ff, 125 C the
   gate droops about 0.2 V a microsecond while the switch is on. Every segment now starts with
   one cycle of hold, and the gate then reaches 2.18 V at ss_cold (same excerpt).

The integrator fit turned complex at ss_cold
   The first sign-off run fitted zeros 0.7615 +- 0.053j at ss_cold with a v2-to-v1 term of
   -0.018 and a fit residual of 14 uV, against 0.5 uV at tt. The integrator nodes started from
   the operating point's common mode, and at ss, -40 C the sharing did not finish in the first
   frames (top plate and int1 still 0.21 mV apart after phi1). The bench now holds reset for the
   first 80 ns, as rst_n does in the converter: the same deck then fits 0.7405 and 0.7627, real,
   with a residual under 0.01 uV.

The test-mode line ran through the end codes
   The line through the (input, code) pairs of the two end levels carries their quantisation,
   which alone put level 2 0.86 LSB off it at ss_cold in the sign-off run of commit f4da277
   (schematic). The testmode bench now finds the transition levels from code 0 to 1 and from
   510 to 511 in test mode and draws the endpoint line through them, so that an ideal quantiser
   reads at most 0.5 LSB from it. Each pass of the search converts the 8 levels and then six
   probes, three near each end, each in the same slot in every pass. The first pass puts the
   probes at 1.2 V and reads, for each slot, the input at which its top plate would balance on
   decision 9. Later passes aim each probe at its slot's balance point moved by a trial trip
   margin, with short steps on decision 9, and the codes bracket the margin at which decision 9
   trips until that bracket is 0.1 LSB wide. A transition level is then bracketed by the
   balance points of its slots moved by the trip. The bench prints both transition levels (the
   middle of their brackets), the LSB they give and the bracket width beside inl_lsb, which it
   takes at the worst line within the brackets. The search costs 20 frames beyond the 8 levels,
   so the bench took 26.7 CPU minutes at tt on commit a92462c (on a shared machine), against
   17.3 for the old line on commit b4aef5e.

Decisions on long steps went wrong near balance
   With no short-step windows, 4 of the 72 decisions of the 8 levels at tt went against their
   top-plate margin, at 0.37 to 1.46 mV, and five frames in a row at 1.2 V took decision 9 low
   at margins of up to 1.70 mV (decks run by hand on commit b4aef5e, schematic). Windows on
   every decision cost about 9 of the 17.3 CPU minutes that the bench took at tt on that commit.
   Each pass now gives windows only to the decisions that the previous pass found within 1 LSB
   of their threshold, and a frame with a long-step decision within 0.1 LSB of its threshold,
   or one that went against its margin, is not used. The windows stay 30 ns long, because the
   decision bench read 16.4 to 19.0 ns in the test setting at ss_cold (against 6.6 ns in the
   fast setting, same commit). The transients now run on KLU, which took 37.5 s for a
   one-frame deck against 56 s on the default solver, with margins equal to 0.1 uV.

The array's steps depended on the frames before
   At tt the sum of the eight decision steps fell from 1129.35 mV in the first frame after
   reset to 1127.24 mV in the eighth (frames at plus and minus 1.2 V, deck run by hand on commit
   b4aef5e, schematic), closing about 0.4 of the remaining change a frame, while the top plate
   before decision 1 moved by only 0.17 mV. In the search the first probe at each end follows
   the largest levels and the second one follows two more full-scale frames, and the balance
   point of the first transition moved 1.28 mV between them (testmode bench at tt, commit
   aefc085), so the codes near that end mixed. The steps also depend on the level itself. In
   the same run the first step was 573.2 mV at 0.154 V and 566.0 mV at 1.2 V. The levels now
   run from the middle outwards and every probe keeps its slot after them in every pass, which
   makes each slot's balance point repeat (within 14 uV between two passes at tt). Each
   transition's bracket spans the balance points of all its slots, so that the line is judged
   at the worst of them. The cause in the array or the comparator is not found yet.

The offset deck reported its search limits as offsets
   The trip-point bisection ran between -20 and +20 mV and printed the middle of its last
   bracket whatever happened. On the extracted core five of the ten mismatch samples at tt
   ended at 19.98 or -19.98 mV in one setting or both, and the deck printed differences and
   memories of 0 for them (sign-off run of commit 4a25acd). The first decision, which sets the
   previous result, was taken on +-8 mV, less than most of those offsets, so it did not set the
   previous result at all. The search now runs between -80 and +80 mV in 12 steps, fails when
   its bracket ends at either limit, and the first decision is taken on +-100 mV.

The noise bench read its windows from coupled lifts and its gains from one input
   The bench started each stage where its node's common mode had moved by 1 % of vdda. In the
   fast and test settings that took d's lift through the second stage's gate overlap, before
   late, for d's start. It also lengthened x's window by half the next stage's, read every gain
   from a +0.5 mV run alone and referred e's reset noise through e read during regeneration,
   where its difference has the same sign for either input. Each stage now counts from its own
   rise after its controlling edge (clk_cmp for x, late for d and e) to late for x and to the
   hand-over for d and e, where out's common mode has fallen by 5 % of vdda. Every gain is read
   from a +0.5 mV and a -0.5 mV run, and the latch's regeneration is a term of its own. x's
   window is lengthened only where its gain still grows after late, which it does in the fast
   setting (0.129 at late, 0.192 over the second stage's window at tt). The windows from x's
   rise (13.05, 4.43 and 3.52 ns in the low-noise, fast and test settings at tt) agree with
   those that x's gain gives, its value at late over its rate at the middle (13.96, 3.96 and
   4.02 ns), within 13 %. Counted from clk_cmp they would be 14.81, 7.11 and 7.10 ns, but x's
   gain is still under 5 % of its value at late 2 ns after clk_cmp in the low-noise setting and
   3 ns after it in the fast and test settings.
   The corrected figures are higher in every setting:

   .. list-table::
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - Setting (uV rms)
        - tt, before
        - tt, after
        - ff, before
        - ff, after
      * - low-noise (noise_uv)
        - 388.6
        - 415.4
        - 431.0
        - 467.1
      * - fast (noise_fast_uv)
        - 1011.3
        - 1593.5
        - 950.4
        - 1589.8
      * - test (noise_test_uv)
        - 170.1
        - 250.5
        - 174.8
        - 267.0

   These are .noise estimates on the extracted core at 1.62 V and 125 C (noise bench,
   ``signoff sim`` at tt and ff_hot, commit 87ae8f6 before and commit 41f1afd after). In the
   low-noise setting at tt the terms move from 234.2, 260.5, 95.8, 122.0, 63.6 and 12.6 uV
   (first stage, second stage, latch input pair, reset of x, d and e) to 270.8, 260.7, 105.1,
   117.7, 61.4 and 16.4 uV, and the regeneration adds 47.7 uV, 1.3 % in power. The shorter x
   window raises the first stage's term. The fast figure rises most, because x's gain over the
   second stage is 0.192 and not 0.316 (the one-sided reading counted the first stage's
   imbalance after late as signal) and d's window from its own rise is 1.88 ns, not 7.58 ns.

The offset deck took 12 to 14 CPU minutes a run
   Each of its 13 runs (three corners and ten samples) made 48 transients of 300 ns at a 0.05 ns
   step limit on the default solver. The search is now the command bench benches/offset.py. It
   keeps one ngspice in pipe mode, so that the circuit and its mismatch stay loaded between
   transients, and runs on KLU. The first trip point is bisected over +-80 mV as before. Each
   later one starts from a nearby trip point (the fast one after a 1 for the low-noise setting)
   with cuts 8 cells either side, which widen fourfold until one decision lies on each side. The
   bisection then ends in the cell where the decisions change, which is the cell that the whole
   search finds.

   A 0.1 ns step limit alone gave the old deck's four trip points at tt but moved the low-noise
   trip point after a 1 up by one cell (39 uV) at ss_cold, where a decision near balance took
   27 ns. A single run at 0.39 mV there decided high with limits of 0.05 and 0.025 ns and low
   with 0.1 ns. The bench therefore adds breakpoints every 0.1 ns (10 ps steps) through the
   whole evaluation of the decision under test, on the 0.1 ns limit. A 0.2 ns limit with the
   same breakpoints moved the fast trip point after a 0 of sample 1 by one cell (a single run
   at -13.281 mV decided high, against low with 0.025 ns), so it was not kept.

   At ff_hot the old deck itself was off. The fast trip point after a 1 came out one cell
   higher on the bench (0.64453 against 0.60547 mV), and a single run at 0.625 mV decided high
   with the old deck's 0.05 ns limit but low with 0.025 ns and with every limit tried on the
   0.1 ns breakpoints. The fast memory at ff_hot is thus 0.117 mV, not 0.078 mV, and the row
   comparator_memory_fast misses there as well.

   The old figures and minutes below come from the CI run of commit f4b7442, in wall minutes
   of each run from its deck to the end of its log on 8 busy cores. The new ones come from
   ``signoff sim`` of offset at commit 8325b34 in CPU minutes (extracted core, up to two runs at
   a time on a machine shared with other runs); sample 1 was run by hand with signoff's netlist
   and start-up file (see the next note). The old deck printed every digit of its grid values
   and the bench prints five decimals of the same values.

   .. list-table::
      :header-rows: 1

      * - Run
        - offset_fast_mv
        - offset_low_noise_mv
        - memory_fast_mv
        - memory_low_noise_mv
        - Transients
        - Minutes
      * - tt, old
        - 0.546875
        - 0.46875
        - 0.1953125
        - 0.1171875
        - 48
        - 14.0
      * - tt, new
        - 0.54687
        - 0.46875
        - 0.19531
        - 0.11719
        - 30
        - 5.0
      * - ss_cold, old
        - 0.60546875
        - 0.21484375
        - 2.34375
        - 0.3125
        - 48
        - 13.0
      * - ss_cold, new
        - 0.60547
        - 0.21484
        - 2.34375
        - 0.31250
        - 40
        - 6.8
      * - ff_hot, old
        - 0.56640625
        - 0.60546875
        - 0.078125
        - 0.078125
        - 48
        - 13.4
      * - ff_hot, new
        - 0.58594
        - 0.60547
        - 0.11719
        - 0.07812
        - 30
        - 4.9
      * - sample 1 at tt, old
        - -12.36328125
        - -4.375
        - 1.796875
        - 0.1171875
        - 48
        - 13.6
      * - sample 1 at tt, new
        - -12.36328
        - -4.37500
        - 1.79687
        - 0.11719
        - 41
        - 6.6

   Samples 4 and 10 were run by hand in the same way. Sample 10, with 11.4 mV of fast memory,
   gave the old figures exactly (offset difference 11.93359 mV) from 43 transients in 7.9 CPU
   minutes, against 13.1 minutes. Sample 4 failed as the old deck did, with its fast trip point
   beyond 80 mV, after 12 transients and 2.3 CPU minutes, against 3.2 minutes.

A mismatch sample run by hand drew another sample
   The offset bench started by hand with signoff's header and netlist for sample 1 gave an
   operating point of the drawn core with cs1 at 0.6359 V, against 0.6380 V in the sign-off
   run, so it simulated another sample. signoff starts ngspice with a start-up file of its own
   (build/signoff/NAME/spice/.spiceinit, which sets ngbehavior=hsa among others), and with
   SPICE_USERINIT_DIR pointed at that folder the draw matched. You must do the same for any
   run by hand that is to repeat a sample.

The convert and testmode benches ran independent simulations one after another
   The convert bench characterised the corner (array steps and frames) before it started the
   converter, and the testmode bench ran the test-setting noise estimate before its first
   pass. Neither result is read by the other run, so each bench now starts the shorter work in
   a second thread, and two ngspice processes run at once. The CPU time is unchanged and the
   wall time falls by the shorter work. At tt (``signoff sim``, commit 5ba09f7, extracted core)
   the convert bench took 12.8 minutes of wall time and 17.2 CPU minutes (array steps 0.2,
   frames 4.3, converter 12.8) and printed code_error_lsb 1.2500, power_uw 34.5116 and span_v
   1.26772, as in the CI run of commit f4b7442, where it took 21.4 minutes on busier cores. The
   testmode bench took 30.9 minutes of wall time and 31.0 CPU minutes (noise estimate 1.5,
   pass 1 14.8, pass 2 16.0) and printed inl_lsb 0.6315, bracket_uv 446.81 and noise_test_uv
   150.47, as in that CI run (29.8 minutes). Replayed on the saved outputs of that CI run, both
   benches printed its figures as well.

Sampler and array
-----------------

Bootstrap delay inverter overshot to 2.40 V at ff
   A long-channel pull-up left its output weakly held and the rising input kicked it. The
   inverter was removed; the second bottom-plate reset device is gated by ctl, which rises only
   after the switch gate has fallen.

Bootstrap bottom plate fell to -0.51 V at hold (tt, input 0 V)
   The capacitor drained through the boost pfet while ctl floated. A faster second inverter and
   the boost pfet at L = 0.3 um bring it to -0.04 to -0.08 V.

Gate discharge device saw 2.12 V drain-source at ff
   gate_mid fell ahead of the gate. Widening the device to 2 um gives 2.04 V.

Bootstrap leaked 150 to 176 nA at ff, 125 C
   A pfet_01v8 of 0.84 um width falls in a model bin that leaks about ten times more than one of
   0.42 um. At 0.42 um the leakage is 21 to 47 nA.

The LSB node had no DC path
   Its charge was undefined. A small nfet holds it at vcm while capacitor 8 rests on vcm (end of
   a frame, sampling, up to decision 1).

A NAND's inner node went to -0.19 V at ff
   The late input (vcm_off) now sits next to the output.

Break-before-make margin was 26 to 29 ps at ff
   The vss gate began to rise as the vcm gate crossed a NOR threshold. NAND(dn, vcm_off) and an
   inverter replace it. Delay devices raised the margin to 90 ps but kicked inner nodes to
   -0.38 V and 2.53 V and were taken out; the margin stays 29 ps at ff.

Capacitor 3 settled to -30 uV in 30 ns at ss
   The LSB segment's switches were half the MSB ones. They now match capacitor 7's.

The span was +-1.14 V, not +-1.2 V
   The top plate carries 1.4 to 1.8 units of stray (comparator gate, switch junctions, the
   bridge's bottom plate, wiring) besides the 32 units of the array, so the steps sum to only
   0.95 times 1.2 V while the input reaches the top plate unscaled (array_steps at tt: sum of
   steps 1.1429 V, sampling gain 0.99985). Capacitor 5 of each half now samples the input on its
   bottom plate through a transmission gate and goes to VCM after the top plate is held; the
   sampling gain drops to 0.9403 and the span becomes 1.2154 V at tt (same bench). The input
   gate opens two slow inverters after the sampler, so its charge lands only on the bottom
   plate, and its vcm, vref and vss switches interlock with it.

The span cleared 1.2 V by only 7 mV at ff_hot
   With 2 input units against up to 1.81 units of top-plate stray, the span was 1.2072 V at
   ff_hot (convert bench, sign-off run of commit f4da277), while a comparator offset moves the
   clipping point by the offset over 1 + a + b, about 5.6 mV rms. Capacitor 4 now samples the
   input as well, with the same switch, interlocks and delayed sample lines as capacitor 5, so 3
   units leave the top plate and the span is 1.2 V Carray/(Ctop - 3 Cu). The model bench
   (commit 7ffa0ea, schematic) gives a sampling gain of 0.9105 and spans of 1.2556, 1.2631 and
   1.2463 V at tt, ss_cold and ff_hot, and 1.2554 to 1.2558 V over the 10 mismatch samples at tt.
   The extra gate load on the delayed sample lines opens both input switches 1.30 ns after
   sample falls at ss_cold and 0.59 ns at ff_hot, against 0.95 and 0.45 ns before, which is 1.02
   and 0.43 ns after the later sampler gate has fallen (a transient of the analog top level with
   a 1.2 V input and the kit's models of each corner, run by hand, schematic).

Bootstrap terminal voltages were checked against no rule of the kit
   The plan asked for no terminal pair above vdd, which is not the kit's rule. The limits now
   come from the SkyWater SKY130 PDK documentation, Device Details, sections 1.8V NMOS FET,
   1.8V low-VT NMOS FET, 1.8V PMOS FET and MiM Capacitor: VDS and VGS up to 1.95 V, VBS from
   +0.3 to -1.95 V for the nfet and from -0.1 to +1.95 V for the pfet, and 5.0 V across a MIM
   capacitor. The kit gives these as the range where its SPICE models are valid and states no
   other limit for these devices, none between gate and bulk, so the boosted gates' 3.1 V over
   the p-well is not checked. The ``bootstrap`` bench applies the gate limit to gate-drain too
   and takes VBS at the source, the lower diffusion of an nfet and the higher of a pfet. It
   prints the largest pairs of every device and the worst margin, ``bootstrap.margin_mv``, which
   row bootstrap_terminal_margin holds at 0 or more at every corner. The cell of commit b4aef5e,
   run by hand through the same measurements, had margins of -195, -16 and -435 mV at tt,
   ss_cold and ff_hot (XMS, XMGP, XMS; schematic).

The boost put 2.38 V between the sampler's gate and the top plate at ff_hot
   With the top plate at 0 V (power-up) and 1.2 V at the input, the gate jumped to the input plus
   the boost while the top plate lagged behind the 1 kOhm source, so XMS saw the boost plus its
   own drop: 2.38 V at ff_hot and 2.14 V at tt. A plain nfet on sample (XMSP) now brings the top
   plate toward the input first, and the boost starts 37 to 64 ns later (ff_hot to ss_cold),
   behind a slow inverter and a NAND that delay only the start of sampling. XMS moved from 1/0.15
   to 1.2/0.18, the same W/L in a bin that leaks 40 pA instead of 117 pA with 1.16 V across at ff,
   125 C (operating points by hand), which pays for XMSP's leakage. In the bootstrap bench of
   commit 736851f (schematic) XMS peaks at 1.84, 1.67 and 1.94 V at tt, ss_cold and ff_hot. At
   ss_cold (the same deck with its waveforms written out) the top plate is within 0.47 mV of the
   input 139 ns into the 375 ns of sampling (96 ns before) and ends 0.04 uV from it. With 1.2 V
   across the open switch at ff_hot the held top plate drifts 24 uV/us (55 before) and the sampler
   draws 38 nA in hold (46.5 before). The delay costs power: 0.29 uW a sampler at tt against
   0.03 uW, mostly the 102 fF delay capacitor and the slow input of the inverter after it.
   The whole converter at tt (convert bench, commit 7bf48a6, whose cell differs only in the size
   of XCL, schematic) gives a code error of 1.090 LSB rms against 0.559 with the old cell in the
   same bench (commit b4aef5e), 17.65 uW against 17.16 uW and a span of 1.2144 V against 1.2159 V.
   The cause of the higher code error is not found, and the converter has not been run at ss_cold
   or ff_hot with the new cell.

XMGP held 1.97 V from drain to source at ss_cold
   It conducts only once gate_mid has fallen a threshold below vdda, and until then it holds the
   whole boosted gate. At ss, -40 C that threshold is highest. As an nfet_01v8_lvt it peaks at
   1.84, 1.74 and 1.60 V at ss_cold, tt and ff_hot (same run). XMGO is 0.42 um wide, so gate_mid
   falls no faster than the gate can follow.

Nodes of the delay and the bottom-plate switch were kicked past the junction limits
   delay_n rose 0.23 V above vdda each time the long resistor device turned on, from its own
   channel charge, so the resistor now sits below a short switch and stays on. Its middle node
   then went 0.12 V below ground and carries 20 fF. bottom_mid fell to -0.40 V when both of its
   devices opened at the start of the boost, and carries 8.6 fF. sample_d rose 0.11 V above vdda
   at ss_cold from the Miller kick of a rising sample_b (also in the old cell), and carries
   2.6 fF. With 8.6 fF there, XMXU opened late enough that the boost node fell 0.14 V below vdda
   at hold, beyond the pfet's 0.1 V. The tightest junction now leaves 27 mV (XMGU at ss_cold).

A pfet held off through the hold leaks 15 nA at ff, 125 C
   At L = 0.15 the new inverter's pfet raised the sampler's hold current from 46.5 to 62 nA at
   ff_hot. At L = 0.18 it leaks 3.5 nA. XI2P moved to L = 0.18 as well.

The peaks depended on the time step
   With a 0.5 ns step limit the start of the boost read 17 to 35 mV higher than with 0.05 ns at
   ff_hot. The bench runs at 0.1 ns, within 2 mV of the 0.05 ns run, in about one CPU minute a
   corner.

Every device with the supply across it breaks 1.95 V at ff_hot
   The specified 1.98 V is itself 30 mV above the kit's 1.95 V, and edges add up to 116 mV: the
   worst pair at ff_hot is 2.10 V (XDR1, vdda against delay_low), inverters reach 2.00 to
   2.05 V, and XMS and XMB stay at 1.94 V (same run). No sampler can meet the limit at that
   supply, so row bootstrap_terminal_margin misses at ff_hot (-146 mV) and goes on
   signoff/pending, while row bootstrap_terminal_margin_ff_1v8 holds the fast, hot corner at
   1.8 V (25 mV). The 1.98 V end of the supply range or the rule must change; neither is for the
   sampler to decide.

Comparator and integrator
-------------------------

A single StrongARM on a tail capacitor could not give full-swing outputs
   Its winning output rises only as far as its integrating node, which the tail capacitor stops
   near the latch threshold; letting that node swing to the rail costs 2 C_X VDD^2 (26 pJ for
   4 pF). The comparator is an integrating stage with the three pairs, followed by latch stages
   and an SR latch.

The tail capacitor alone stalled at ss, -40 C, 1.62 V
   The pairs ran out of headroom about 0.35 V below vdda, so the integrating nodes stopped at
   0.40 V, under the latch threshold. A capacitor large enough for that corner left the pairs in
   strong inversion at ff, 125 C (about 900 uV estimated). Long current-limiting tail switches
   now set the current from the 40 pF tail capacitor, and a timer ends the low-noise integration.

The integrating nodes ran to the rail
   With nothing to stop them after the decision, they kept integrating. The tail switches now open
   as soon as either latch has decided.

Decisions followed the previous one
   The SR latch's state-dependent load sat on the latch nodes. Two inverter stages now sit between.

The timer fired in reset
   It drew about 3 pJ of crowbar current. It is gated by evaluate.

Wide pairs cost 5.9 pJ a fast decision
   The wide fingers' common-source recharge and drain load were paid in every decision. Each unit
   is split into a 6 um fast finger on x and a 76 um low-noise finger on x_ln, which joins x only in
   the low-noise setting.

The noise bench read about 50 % high
   Holding only x left the low-noise switch's pole in the transfer. The bench holds x_ln as well
   and sums its current.

A capacitive lift of x shorted the two sides
   The lift pushed x above the fast pairs' common source, and no size worked at both ff, 125 C and
   ss, -40 C. A pfet StrongARM, fired by the timer, decides in the low-noise setting instead.

Idle x_ln charged to vdda
   When it rejoined x it kicked the top plate by 16 mV and the first low-noise decision after fast
   ones was wrong. x_ln is clamped to vss while idle.

Long tail switches dumped charge
   Each L = 8 um switch dumped about 20 fC into its common source, which went to -1 V. L = 2 um
   switches and 150 fF more on x fixed it.

Fast integration outran the latch
   x reached triode before a standard-threshold latch fired and the difference was lost. The
   fast latch has lvt inputs and x carries 150 fF more.

A slow timer edge made the pfet latch fight its resets
   Three inverters sharpen the edge.

The two settings had offsets tens of millivolts apart
   Decisions 1 to 8 used 6 um fingers and an nfet latch, decision 9 76 um fingers and a pfet
   latch. Each latch's offset reached the signal pair through a first-stage gain of about 0.3,
   so the two settings' offsets differed by 50 to 90 mV rms against the 2.34 mV that decision 9
   can move. The comparator now has one path: the same fingers, second stage and latch in both
   settings, with the low-noise setting adding capacitance, a stronger tail and time (see the
   comparator's description). On four mismatch samples at tt the offset deck gave differences of
   0.74 to 1.93 mV (scratch run of the committed design, schematic); what remains comes from the
   second stage's offset, referred through first-stage gains that differ by up to 25 % between
   the settings over the corners.

The first stage's gain at hand-over was about 0.3
   The 3x and 12x pairs carry 15/16 of the current that charges x, so the gain from the signal
   pair to x is (gm/Id) x / 16, and x can rise only to about 0.5 V at ff and 125 C before the lvt
   fingers leave saturation. The n-wells of the fingers moved from the common sources to vdda,
   which raises the threshold by about 0.13 V at ff and 125 C and lets x rise further, and a
   second gain stage (a pfet pair on x charging d) now stands between x and the latch.

Fast decisions overshot x after the latch had decided
   With the stage-1 tails stopped only by the latch's outputs, x went on rising for the latch
   and gate delays, to 0.7 V and more, and a fast decision cost 3.5 pJ (core alone at tt, scratch
   run). A timer now opens the stage-1 tails and starts the second stage in both settings, so x
   is frozen before the latch acts.

The second stage starved while x kept rising
   A pfet pair on x needs its common source to rise with x. With the stage-1 tails still on, x
   reached 0.8 V and the second stage's current fell until d stalled below the latch's
   threshold, and no low-noise decision was made within the half cycle at tt (scratch run).
   Freezing x at the timer fixed it.

The latch's e nodes rose 0.4 V above vdda
   d rises by up to 1 V before the latch's input pair conducts and lifts the precharged,
   floating e nodes through the pair's overlap: 2.36 V at ff, -40 C, 1.98 V with 8 um inputs
   (core alone, scratch run). The inputs are now 4 um and e carries a 32 fF MIM unit, which
   holds it at 2.02 V there.

The tail switches' gates cost 0.55 pJ a decision
   Sixteen long (1 um by 3 um) fast switches and sixteen 2 um by 1 um low-noise switches were
   charged every decision. The fast switches are now high-threshold devices of 0.42 um by 1 um,
   and the low-noise ones 0.84 um by 0.42 um, with the same currents.

A noise estimate of the reset voltage at x ran to 220 uV
   Integrating the .noise output of x in reset up to 1 THz counted the fast fluctuation of the
   small x node behind the low-noise switch, not the charge that the reset leaves on the whole
   node. The bench now measures each node's capacitance in reset and takes kT/C from it.

One mismatch sample fitted complex zeros
   Mismatch sample 4 at tt fitted 0.7523 +- 0.0094j in the sign-off run of commit f4da277, with
   a v2-to-v1 term of -0.0013 against 0.024 between p1 and p2. The term came from the fit, not
   from the circuit. Device mismatch leaves int1 and int2 at -8.9 and 3.1 uV when reset opens
   (that sample's deck, rerun by hand with two more measures), and the fit assumed that the
   integrator started from zero. Its first frame then missed by about 5 uV, and v1 and v2 move
   so much alike over 16 frames that the fit explained the miss with v2. Fitted from its second
   frame on, the same sample gives -0.000004 and the other nine stay within 8e-6 (states of the
   model bench at tt with 10 samples, commit b4aef5e, schematic). The bench now measures the
   state before the first frame and starts the fit there.

p1 and p2 left little room for coupling
   With p1 = 0.74 and p2 = 0.76 the discriminant (p1 - p2)^2 + 4 m12 m21 starts at 5.8e-4, and
   with m21 near 0.17 a v2-to-v1 term of -0.0008 is enough to make the zeros complex. C1 is now
   83 units and C2 106 units a side, for p1 = 0.72 and p2 = 0.78. The model bench at tt (commit
   7ffa0ea, schematic) fits 0.7207 and 0.7796 with a discriminant of 3.47e-3, and the 10
   mismatch samples give 3.45e-3 to 3.47e-3 with v2-to-v1 terms of -1.7e-5 to 8e-6. At ss_cold
   and ff_hot the zeros are 0.7209 and 0.7785, and 0.7200 and 0.7803 (same bench). The
   discriminant now stays positive up to a v2-to-v1 term of -0.0055. The loop's numbers are
   given in the table below, with weights 1 : 3 : 12. The in-band gain is the mean of the
   squared NTF magnitude from DC to 25 kHz at 500 kS/s.

   .. list-table::
      :header-rows: 1

      * - Quantity
        - p1 = 0.74, p2 = 0.76 (plan)
        - p1 = 0.72, p2 = 0.78
      * - C1, C2 (units a side, plus 3.5 and 12.7 units of gate, switch and wire load)
        - 92, 96
        - 83, 106
      * - C1/Ctop, C2/Ctop (Ctop about 33.5 units, 2.53 pF at tt)
        - 2.85, 3.17
        - 2.57, 3.55
      * - numerator
        - 1 - 1.5 z^-1 + 0.5624 z^-2
        - 1 - 1.5 z^-1 + 0.5616 z^-2
      * - D(z)
        - 1 + 0.0288 z^-1 - 0.0304 z^-2
        - 1 + 0.0792 z^-1 - 0.0936 z^-2
      * - poles, D(1)
        - 0.161 and -0.189, 0.998
        - 0.269 and -0.348, 0.986
      * - in-band NTF gain
        - -20.94 dB
        - -20.89 dB
      * - same with the fitted tt matrix and the measured low-noise weights (a = 2.825, b = 11.15)
        - -20.30 dB, pole radius 0.070
        - -20.31 dB, pole radius 0.243

   A double zero at 0.75 gives -20.94 dB as well, so the wider spacing costs 0.05 dB in band
   with the planned weights and nothing measurable with the measured ones. The convert bench at
   tt (commit c725b88, schematic) converts with 0.79 LSB rms of code error against the model,
   every frame within one code, against 0.56 LSB rms in the sign-off run of commit f4da277.

Core layout
-----------

The core is drawn by layout/core.py from the sizes in the schematics, p side left of an axis and
n side mirrored right of it. Figures below come from Magic's capacitance extraction, through
``signoff extract`` or ``signoff sim``, of the commit named, or of earlier versions of the script
where so stated, which were not committed.

The first extraction never decided at 0.5 mV
   With every trunk in one field right of the rows, x_p carried 292 fF of wiring and x_n 281 fF
   (an earlier version of the script), and the core_decision deck at tt saw no decision move its
   outputs. x stops near 0.4 V and gains about 0.27 on the signal pair, so 1 % more capacitance
   on one side of x offsets the pair by roughly 15 mV (a hand estimate). The core is now mirrored: each p device's partner is its
   mirror image, a p net and its n net share a track height left and right of the axis, and every
   net that reaches both sides runs full width to a trunk on each side. x_p and x_n carry
   190.5 fF each, equal within 0.001 fF (extraction of commit dc06ca2).

The timer ramp fell more than ten times too slowly
   Its 6.5 fF capacitor sat in the capacitor arrays beside the rows and brought about 90 fF of
   trunk and strap with it (an earlier version of the script), so the timer ended the fast
   integration 62 ns after clk_cmp instead of 3.5 ns and x ran to 0.98 V on both sides. Capacitors that set a time
   constant (ramp, ramp_ln, d_ln, e, e_ln) are now drawn in the rows beside their switches, and
   the ramp's over its own long nfet, with the ramp's pins gathered round it. The ramp carries
   7 fF of wiring against the 5 fF that the schematic estimated (commit dc06ca2).

The digital nets carried 150 to 350 fF
   Parallel trunks 0.4 um apart coupled evaluate to ln by 84 fF and ln_b to ln by 130 fF (an
   earlier version of the script), and the fast decision took 45 ns at tt. A net that stays in
   its block now runs on a trunk over the rows beside its pins, any other net's trunk keeps clear
   of the blocks it passes, a free column separates neighbouring trunks, and the logic sits next
   to the rows that it drives. The tail switches' gate nets carry 22 to 36 fF, evaluate 126 fF
   and ln_b 258 fF (commit dc06ca2).

Tracks to one trunk unbalanced the residue pairs
   Running the tracks of the rows that are not mirrored to the nearer trunk alone left int1_p and
   int1_n 3.2 fF apart, and int2 3.7 fF, through the switching nets that crossed one side's
   trunks only. Weighted by 3 and 12, that lost every fast and low-noise decision at tt (an earlier
   version of the script). Every net that leaves its block runs full width again.

The latch outputs' crossing unbalanced them
   out_p, cmp_p and set_p_d reach both sides, so one track each could not mirror its partner's,
   and out_n carried 2.3 fF more than out_p. The first low-noise decision after fast ones came
   out wrong at tt (an earlier version of the script). Each such net is now split into a
   left and a right part that mirror their partner's parts, joined by an m4 bridge above the
   latch's rows, the bridges ordered p nets up and n nets down. The largest imbalance left is
   0.33 fF, where out_p and out_n enter the shared run NAND (commit dc06ca2).

Clock buffers between the two sides unbalanced the latch again
   Placing xclk1 to xclk3 and the setting buffers in the middle of the output latch's rows
   shortened evaluate but coupled out_n to cmp_p by 2.8 fF more than out_p to cmp_n, and the fast
   and low-noise decisions failed at tt (an earlier version of the script). They sit in their own rows above the
   latch, beside the tail capacitors' charging switches.

The drawn ramp ran at half the schematic's speed
   The ramp node carries about as much extracted wiring as capacitor, so with its 9.5 um nfet
   the timer fired 5.9 ns after clk_cmp at ff_hot in the fast setting, against 2.45 ns on the
   schematic, and x had risen to 0.71 V with the tail down to 1.57 V (copies of the
   core_decision deck on the extraction of commit 374e4da). The fingers then left saturation
   and no residue-on decision followed its input. Runs of the same copies with the nfet's
   length and the low-noise ramp capacitor edited in the extraction gave: at 4 um, fast
   decisions at ff_hot but no low-noise ones at tt (too little gain there against the
   systematic offset); at 6 um with a 2.8 um capacitor, no low-noise ones at tt; at 6 um with
   4.2 um, every decision at tt and ss_cold and the fast ones at ff_hot. The nfet is now 6 um
   and the capacitor 4.2 um square. Redrawn and extracted (commit 4a25acd), the deck gives
   18.6 ns at tt and 25.09 ns at ss_cold, and at ff_hot only the test setting decides.

A symmetric run NAND and held outputs lost the fast decisions
   Splitting the run NAND into two half NANDs with out_p and out_n swapped in their stacks, and
   then also holding the latch outputs at vdda until late rose, were tried on a redrawn core
   (scratch runs of signoff/core.toml, not committed). evaluate then coupled 7.53 fF to out_p
   and 7.78 fF to out_n, the imbalance reversed, and no fast decision moved its outputs at
   tt, ss_cold or ff_hot. Neither change was kept.

The run NAND's placement unbalanced the latch outputs
   The NAND's evaluate device sat beside out_p's device and the run inverter beside out_n's,
   so evaluate coupled 7.55 fF to out_p and 7.22 fF to out_n, and run_b 0.12 and 0.45 fF
   (extraction of commit 4a25acd). The NAND and its inverter are now drawn symmetric about
   the axis without a change to the circuit: out_p's and out_n's devices mirror each other,
   the evaluate device sits on the axis in two fingers and the inverter is split into two
   halves at the ends. evaluate then coupled 7.37 fF to each output and run_b 0.32 fF
   (extraction of commit 7c33f55). mid1 and mid2 still differ, because the stack puts out_p
   between them and out_n between mid2 and vss, and out_p couples 0.03 fF to mid1. When
   evaluate rises at ff_hot, out_p and out_n now reach 2.075 V, 0.3 mV apart (a copy of the
   core_decision deck with the latch outputs saved, extraction of commit 4cf63ed). The
   core_decision deck then follows every input, in 17.83 ns at tt, 24.83 ns at ss_cold and
   16.13 ns at ff_hot (sign-off run of signoff/core.toml, commit 4cf63ed).

The latch outputs' bridges at the top or bottom unbalanced them
   Moving the out_p and out_n bridges above the other crossing nets' bridges, so that no
   other trunk crossed them, left out_n's coupling to cmp_p 0.86 fF below out_p's to cmp_n
   and their coupling to vss 0.82 fF apart. Moving them below every other bridge gave 0.85
   and 0.64 fF (earlier versions of the script). Their bridges are now the middle two of the
   nest, where each crossing with another pair has its mirror, and every coupling of out_p
   matches out_n's mirror coupling within 0.03 fF (extraction of commit 7c33f55).

evaluate ran on the tracks beside the latch outputs
   Nets that set the timing take the tracks nearest their rows, so in two of the latch's
   channels evaluate's track ran 0.2 um from out_p's and out_n's. Where a channel holds a latch
   output, evaluate now takes the outermost of the full-width tracks, and its coupling fell
   from 7.37 to 2.17 fF on each output (extraction of commit e89504b), and to 1.51 fF with the
   tail switches moved.

The common sources ran the height of the core
   The tail switches sat in the top rows, above the logic, so cs1, cs3 and cs12 each ran two
   trunks about 336 um long and carried 167.5, 256.7 and 444.4 fF of wiring (extraction of
   commit 4a25acd), or 167.5, 85.6 and 37.0 fF a unit. The signal unit's source then rose last
   on its 6 uA fast switch, and the fast weights read a_ratio 1.31 and b_ratio 1.70 at tt
   (sign-off run of commit 4a25acd). The tail switch rows are now just below the first stage's rings. The common sources carry 43.7,
   117.6 and 297.8 fF (43.7, 39.2 and 24.8 fF a unit), while the tail switches' gate nets grew
   from 22 to 38 fF to 139 to 162 fF, since they now run from the logic at the top down to those
   rows (extraction of commit 46ecf28). The model bench at tt then read a_ratio 0.962 and
   b_ratio 1.117 on the extracted core (signoff sim, commit 46ecf28).

The signal unit still carried the most wiring a unit
   With the tail switches moved, cs1 still carries 19 fF a unit more than cs12 and cs3 14 fF
   more, so b_ratio stood at 1.117 at tt, near its limit of 1.15. The signal unit's fast switch
   is now 0.46 um wide and the first residue group's 0.45 um, against 0.42 um on cs12, roughly
   in proportion to each source's capacitance a unit with about 150 fF of finger capacitance
   (a hand estimate). The model bench on the extracted core reads a_ratio 0.939 and b_ratio
   0.990 at tt and 0.962 and 1.011 at ss_cold (signoff sim, commit f72c3c9), and 0.986 and
   0.990 at ff_hot (commit 80537e5, the same circuit and layout), with real zeros at all three.

One trunk for each tail gate net unbalanced the residue pairs
   Running each tail switch gate net on a single trunk on one side halved its wiring, but the
   residue pairs' field trunks then crossed it on one side only, and int1_p coupled 0.32 fF to
   gate_f_b and to gate_res_f against nothing on int1_n (an earlier version of the script).
   When both gates fall, that steps int1_p by about 0.17 mV on C1's 6.8 pF, or about 0.5 mV at
   the signal pair weighted by a (a hand estimate). The gate nets keep a trunk on each side.

The low-noise setting decides in 30.65 ns at ss, 1.62 V, 125 C
   With the offset gone, the decision bench on the redrawn core follows every input at ss,
   1.62 V, 125 C, where no decision moved its outputs before, but the low-noise decisions take
   30.65 ns against 25, while the fast ones take 19.0 ns and the test setting 17.35 ns (signoff
   sim of decision, commit 4cf63ed). The low-noise timer is slowest at 125 C by design; how the
   time divides between the timer, the second stage and the latch was not measured. Not fixed.

The converter still leaves the model at large inputs on the redrawn core
   With the weights within 2 % of the low-noise setting's at ss_cold and ff_hot, the convert
   bench's codes follow the model to within one code up to an input of 602 mV at ss_cold and
   756 mV at ff_hot, but the next frames run to the rails, which gives 110.75 and 108.28 LSB rms
   against 1.5 (signoff sim of convert, commit 80537e5). Before, the codes left the model from
   frame 10 at ss_cold, and the bench read 113.8 and 233.8 LSB rms (sign-off run of commit
   4a25acd). At tt the codes follow the model over all 16 frames, 0.61 LSB rms, and the power
   reads 36.38 uW, the longer tail gate nets included (signoff sim of convert, commit 2786ad3),
   against 1.25 LSB rms and 34.51 uW in that sign-off run. The cause at large inputs is not found yet. Not
   fixed.

The top plates' steps reached int2 through the routing
   top_p coupled 11.19 fF to int2_p and 1.15 fF to int1_p, and top_n likewise to int2_n and
   int1_n (extraction of commit dedbbea). The offset bench steps the top plates 37.5 ns before
   the decision under test, int2 follows through that coupling, and the integrator's reset
   switches have not restored it when the decision starts, so the memory of the last input
   moved the fast trip point by 2.34 mV and the low-noise one by 0.31 mV at ss_cold (signoff
   sim of offset, commit dedbbea). Most of it was the m2 tracks of top and int2, 0.2 um apart
   for about 80 um in the first stage's gate channels and the integrator switches' channels.
   A vdda or vss track now runs between them, each signal unit of the first stage has its own
   diffusion, the top plates' trunks run on m4 so that the residue nodes' tracks pass below
   them with m3 empty, and in the integrator switches' channels the top plates' track is
   nearest the row, so that no int2 pin crosses it. top_p then couples 1.31 fF to int2_p and
   1.13 fF to int1_p, equal on the n side (extraction of commit 9ff791f). What is left comes
   mostly from the crossings of the top plates' gate contacts with the residue nodes' tracks
   in the first stage, about 0.1 fF each, and from the contacts of the integrator's own
   switches.

Logic and co-simulation
-----------------------

A 53-bit d_cosim output port came out scrambled
   The Icarus shim of d_cosim passes one 32-bit word a port, so a wider port hangs ngspice or
   scrambles its bits. The wrapper splits the outputs into two vectors of 25 and 28 bits, which a
   deck lists in order as one list of 53 nodes.

Every logic output arrived 1 ns late
   d_cosim's output delay defaults to 1 ns, as XSPICE gates do. The model line sets
   ``delay=0.1n``.

The first frame ignored TEST
   The synchroniser of ``test`` was cleared by the synchronised reset, so the first frame after
   reset was always a normal one. It is now cleared by ``rst_n`` itself.

Crossings
---------

Each block's shortest bench ran once at crossings of the specification's ranges, outside
sign-off, through ``signoff sim`` on signoff/crossings.toml (``make crossings``, which writes
build/crossings.txt). It adds two corners: ff_passives_high (ff, 1.98 V, 125 C, high R and C)
and ss_passives_low (ss, 1.62 V, -40 C, low R and C). The other two crossings are sign-off
corners moved with ``--at``. The core is the extraction of commit 4a25acd; the bootstrap
switch and the array are schematics. The runs below were made from an uncommitted copy of that
configuration with the same corners and benches.

.. list-table::
   :header-rows: 1

   * - Bench (figure, limit)
     - ss, 1.62 V, 125 C
     - ff, 1.62 V, 125 C
     - ff_passives_high
     - ss_passives_low
   * - decision (delay_ns, at most 25)
     - no decision (missed)
     - 23.80 (met)
     - no decision (missed)
     - 23.69 (met)
   * - bootstrap (margin_mv, at least 0)
     - 38.0 (met)
     - 31.4 (met)
     - -135.6 (missed)
     - 27.6 (met)
   * - array (step_ratio_error_pct, at most 3)
     - 0.67 (met)
     - 0.90 (met)
     - 0.67 (met)
     - 0.90 (met)

The decision bench took 344 to 406 CPU seconds a run, the bootstrap bench 65 to 79 and the
array bench 23 to 29. The two decision crossings reachable from a sign-off corner are rows of
the configuration (decision_ss_hot and decision_ff_low_supply). The decision misses come from
the systematic offset and the low gain before the latch of the drawn core (see "Open
failures"); the bootstrap's miss is the same as at ff_hot, where 1.98 V itself exceeds the
kit's 1.95 V. Both passives crossings stood in signoff/pending.

On the drawn core with the common sources joined, the decision bench at ff_passives_high
decides every input in 17.88 ns (met; ``signoff sim`` of signoff/crossings.toml, commit
d7f1d10, extracted), so that crossing is closed; the other crossings were not rerun.

On commit 1a028ff the decision bench at ff_passives_high decides every input in 17.96 ns, and
the large_input bench decides all four +-1.15 V frames right at ff_passives_high,
ss_passives_low and ss, 1.62 V, 125 C (``signoff sim`` of signoff/crossings.toml, extracted,
4.6, 4.7 and 1.6 minutes of wall time on a loaded machine). The bootstrap and array benches
were not rerun, since neither block changed. At ff, 1.62 V, 125 C the large_input row is part
of the configuration.

With cs3 joined (XMjoin3, final sizes), the second_decision bench decides all eight decisions
right at ff_passives_high, ss_passives_low and ff, 1.62 V, 125 C, and the large_input bench all
four frames at ff_passives_high, ss_passives_low and ss, 1.62 V, 125 C (``signoff sim`` of
signoff/crossings.toml, extracted, before commit). The other crossings were not rerun.

Closed failures
---------------

These were open misses; each now ends with the run that closed it.

Test mode missed 1 LSB at ss_cold
   1.1427 LSB in the sign-off run of commit f4da277 (schematic). Of it, 0.8573 is the noiseless
   distance of level 2 from the line through the two end codes; the rest is level 7, which
   decides 0.142 mV from a threshold against 90 uV rms of test-setting noise, flipped one code.
   Not worked on yet.
   Closed by the endpoint line through the converter's own first and last transition levels
   (see "The test-mode line ran through the end codes"): 0.705 LSB at ss_cold in the sign-off
   run of commit 4a25acd (extracted core).

The extracted core decides in 34.9 ns at ss_cold
   The core_decision deck (0.5 mV, top plates loaded by 2.5 pF of MIM through 1 kOhm) gives
   24.6 ns at tt, 34.9 ns at ss_cold and 26.6 ns in the test setting at ss_cold, against 25 ns
   (sign-off run of signoff/core.toml, commit dc06ca2, extracted). The decision bench of the
   converter on the extracted core gives 24.6 ns at tt against 14.3 ns on the schematic
   (signoff sim of decision at tt, commit 082f11d). The timer path, the second stage and the
   latch all run later than on the schematic, because their small gates now drive wiring that
   the schematic did not estimate (evaluate 126 fF, evaluate_b 131 fF, late_x 52 fF). With
   the clock, timer and tail-gate drivers up to four times stronger (commit 374e4da) it read
   21.3 ns at tt and 29.4 ns at ss_cold, and with the shorter ramp (commit 4a25acd) 18.6 ns at
   tt and 25.09 ns at ss_cold, still 0.09 ns over (sign-off run of commit 4a25acd).
   With the latch outputs balanced and the tail switches moved (see "The run NAND's placement
   unbalanced the latch outputs"), the deck gives 17.83 ns at tt, 24.83 ns at ss_cold and
   16.13 ns at ff_hot (sign-off run of signoff/core.toml, commit 4cf63ed, extracted).

The extracted core loses the fast decisions at ff_hot
   In the fast setting at ff_hot no decision moves the outputs in the core_decision deck (same
   run); the low-noise setting decides in 21.6 ns and the test setting in 13.3 ns. The timer
   ends the integration 8.0 ns after clk_cmp against 3.4 ns on the schematic, and by then x
   has reached 0.83 V on both sides. Of the 4.6 ns, evaluate adds 0.4 ns, evaluate_b 0.4 ns,
   the timer's edge 0.3 ns, the ramp 1.7 ns (its nfet's gate, the timer net, carries 29 fF),
   the NOR 0.8 ns and the two inverters after it 0.9 ns (threshold crossings of the same
   extraction and of the schematic at ff_hot, a scratch deck run by hand through signoff sim). On the schematic x already stands at 0.65 V of its 0.70 V when the timer
   fires, so the fix is in the comparator's sizes: a faster timer path, or more capacitance on x.
   With the stronger drivers and the shorter ramp the timer fires about 4.4 ns after clk_cmp
   at ff_hot, but neither the fast nor the low-noise setting follows a 0.5 mV input there
   (sign-off run of commit 4a25acd). With 0.5 mV of offset added to the input in a copy of the
   deck, every decision came out right within 15.6 ns, so what is left is the drawn core's
   systematic offset of about +0.5 mV against a low gain before the latch (see "The latch
   outputs start above vdda and unequal").
   Closed with the systematic offset: every setting follows its input at ff_hot, in 16.13 ns
   in the core_decision deck (commit 4cf63ed) and in the decision bench, 23.34 ns at ff,
   1.62 V, 125 C (signoff sim of decision, commit 2786ad3, extracted).

The latch outputs start above vdda and unequal
   evaluate couples 7.55 fF to out_p and 7.22 fF to out_n, and run_b 0.12 and 0.45 fF. When
   evaluate rises, out_p reaches 2.26 V and out_n 2.25 V at ff_hot (extracted), so the nfet
   latch starts 16 mV towards out_n falling, and its outputs stand 0.28 V above vdda. The run
   NAND also loads out_p on its middle nfet and out_n on its bottom one. In the low-noise
   setting at ff_hot, +1 mV gives only +0.67 mV on d and decides wrong. With both couplings set
   equal in a copy of the extraction, every low-noise decision came out right. This imbalance
   is the extracted core's systematic offset, so out_p and out_n must see the same coupling to
   evaluate and run_b, and evaluate must keep clear of both. Same decks as above.
   The run NAND and its inverter are now drawn symmetric about the axis and evaluate keeps to
   the outer tracks: evaluate couples 1.511 fF to each output and run_b 0.447 fF to each, and
   the outputs reach 2.075 V at ff_hot, 0.3 mV apart (copy of the core_decision deck,
   extraction of commit 4cf63ed). The offset is gone; the swing above 1.98 V stays open as
   comparator_latch_swing.

The trip point remembers a large previous decision
   With the previous decision taken on +-100 mV, the low-noise trip point moves 0.117 mV at tt
   and 0.313 mV at ss_cold, and the fast one 0.195 and 2.34 mV, against 0.1 mV; at ff_hot both
   move 0.078 mV (offset deck on the extracted core in the CI run of commit f4b7442). The node
   that keeps it is int2. The extraction of commit 4a25acd couples top_p to int2_p and top_n to
   int2_n by 9.27 fF each (int1 by 1.14 fF), so the deck's step of the top plates from
   +-50 mV to the test input, 37.5 ns before the second decision, moves int2's difference by
   about 0.18 mV, and the reset switches, whose time constant on C2 is about 25 ns at ss_cold,
   leave part of it when the second decision starts. Weighted by b this is the memory.
   Node voltages at 186 ns (copies of the deck at ss_cold, extracted, all nodes saved) differ
   between the two previous decisions on int2 by 36 uV with the integrator held and by 178 uV
   with it floating, and on no other differential node. With the four coupling capacitors set
   to 1e-21 F in a copy of the extraction, the deck at ss_cold gave 0.039 mV fast (from 2.34)
   and 0.117 mV low-noise (from 0.313). In the converter the same coupling adds about
   9e-4 of every top-plate move to int2, a linear term that the fitted state matrix absorbs.
   With the coupling removed, int2's difference at 186 ns still depends on the previous
   decision by 14 uV, the part of the first stage's kick through the 12x fingers' overlap that
   the reset switches drained while x stood high and had not given back 62.5 ns after x fell.
   With the integrator floating (reset released at 40 ns) and the coupling in place, the deck
   gave 12.3 mV fast and 2.27 mV low-noise, all of it the top plates' step through the
   coupling, since reset had been released while the top plates stood at the first
   decision's level.
   Closed by cutting the coupling in the layout (see the "Core layout" entry on the top
   plates' coupling to the residue nodes): top to int2 is now 1.31 fF a side, and the
   offset bench reads memories of 0.039 mV fast and 0.078 mV low-noise at ss_cold, 0.039 and
   0 mV at tt and 0.039 and 0.039 mV at ff_hot (signoff sim of offset, commits 9ff791f and
   d60e391, extracted).

The converter breaks down at ss_cold and ff_hot on the drawn core
   The convert bench reads 1.25 LSB rms at tt but 113.8 LSB rms at ss_cold, where the codes
   follow the model for nine frames and then run to the rails, and 233.8 LSB rms at ff_hot
   (sign-off run of commit 4a25acd). The fast weights read a = 4.28 and b = 23.1 at ss_cold
   and 4.12 and 21.3 at tt, against 3.21 and 13.0, and 3.15 and 12.6, in the low-noise
   setting, while on the schematic both settings were within 7 % of each other. The fast
   decisions thus carry nearly twice the residue that the loop was designed for, which the
   loop cannot hold at larger inputs. A likely cause, from the extraction: the signal unit's
   common source cs1 carries 167.5 fF of wiring for its one unit, cs3 256.7 fF for three units
   and cs12 444.4 fF for twelve, while every unit's fast tail switch supplies about 6 uA, so
   the signal unit's source comes up last and its share of the integration falls. The
   low-noise switches are ten times stronger, and there the weights stay near 3 and 12. Not
   fixed: the signal unit's common source must carry no more wiring a unit than the residue
   groups', or every group's switch must scale with its node's capacitance.
   With the tail switches moved and the two small fast switches widened, the fast weights
   read within 6 % of the low-noise ones at every corner (see "The signal unit still carried
   the most wiring a unit"), and the convert bench gives 0.61 LSB rms at tt, but 110.75 at
   ss_cold and 108.28 at ff_hot (signoff sim of convert, commits 2786ad3 and 80537e5,
   extracted). The codes follow the model up to an input of 602 mV at ss_cold and 756 mV at
   ff_hot. The cause at large inputs is the signal group's common source cs1, which keeps the
   previous decision's level. A transient of the whole converter at ss_cold with 750 mV held
   at its input (a copy of the convert bench's deck, extraction of commit 80537e5, nodes saved)
   shows it. In decision 1 the top plates stand at 0.940 and 0.258 V, and the finger on
   0.258 V pulls cs1 down to 0.658 V. Through the reset half the fingers conduct into the
   grounded x nodes, so cs1 can only fall. It is still at 0.658 V when decision 2 starts,
   while cs3 and cs12 start at 0.92 V. The signal unit's 6 uA fast switch then takes about 10 ns
   to bring cs1 up to 0.93 V, most of the fast integration, and the signal pair passes almost
   no current. With 103 mV on the top plates x_p and x_n stood within 0.85 mV of each other,
   and its sign followed the 0.3 to 0.6 mV on int1 weighted by a. In the third frame int1 was
   negative, decision 2 went the wrong way and the residue of 108 mV ran the loop to the rails.
   Below about 600 mV the starting top plate lies close enough to vcm that cs1 is not pulled
   below the level of the next decisions. A fix needs cs1, cs3 and cs12 to start each
   decision from the same level whatever the previous top plates were, for example by
   restoring them in the reset half without a path through the fingers.
   Closed by a pfet that joins cs1 to cs12 while clk_cmp is low, so that the signal group
   starts every decision from the residue groups' level (see the next three entries for how
   it was sized). With it the same deck at ss_cold follows its input in every decision and
   every frame repeats, and so does a copy at ff_hot (extraction of commit e2d3270 with the
   join added by hand). The convert bench on the drawn join reads 0.866, 0.75 and 0.559 LSB rms at tt, ss_cold and
   ff_hot against 1.5 (signoff sim of convert, commit a383881, extracted; the same figures in the
   CI run of commit 87050a1), and the power at tt rose from 36.38 to 39.79 uW.

A minimum transmission gate could not join the common sources at ss_cold
   The first join was a minimum transmission gate from cs1 to cs12 and another from cs3 to
   cs12. At ss, -40 C, 1.62 V the nodes sit near 0.9 V, where the nfet is off and the pfet
   barely on: 23 nA at 30 mV across a 0.42 um pfet, about 1.3 MOhm, against about 200 fF on
   cs1 (operating point of the kit's devices). In the deck with 750 mV held, cs1 still started
   decision 2 0.16 V below cs12. An lvt pfet 1 um wide and 0.35 um long passes 1.27 uA there
   (about 25 kOhm), and the three sources then start within 1 mV of each other (same deck,
   extraction of commit e2d3270 with the join added by hand).

The join cut the first stage's gain in test mode
   In test mode the residue pairs' tail switches stay off, so cs3 and cs12 are never
   recharged, and each reset shared their low level into cs1. x_p - x_n fell by 9 to 22 % at
   ss_cold with 1.08 V held (copy of the converter's deck in test mode, extracted core with the
   join added by hand). The join's gate is now a NAND of evaluate_b and residue_on, so it stays
   open in test mode.

The common starting level weakened the signal group's fast integration
   With cs1 joined to cs12 the signal group no longer starts from a level of its own, and its
   source carries more capacitance a unit than cs12 (the wiring of "The signal unit still
   carried the most wiring a unit"). With both sources cs1 and cs3 joined to cs12, the model
   bench read a_ratio 1.135 and b_ratio 1.208 at ss_cold against 1.15 (signoff sim of model,
   commit 3298e68, extracted). Widening the signal group's fast switch from 0.46 to 0.50 um and
   the first residue group's from 0.45 to 0.46 um gave 1.029 and 1.071 at ss_cold, 1.039 and
   1.087 at tt, but merged the zeros at ff_hot into 0.7632 +- 0.0047j (discriminant
   -9.0e-5; signoff sim of model on that change, never committed). With cs3 left unjoined and its switches back at 0.45 um, the bench reads a_ratio
   1.040, 1.048 and 0.977, b_ratio 1.071, 1.089 and 0.972 at ss_cold, tt and ff_hot, with real
   zeros at all three (discriminants 8.9e-4, 6.9e-4 and 2.3e-4; signoff sim of model, commit
   a383881, extracted). Which of the two changes merged the zeros was not separated. The
   discriminant at ff_hot is the smallest of the three corners.

Decision 1 came out wrong near full scale at ff_hot
   With a -1 dBFS tone whose 16 samples sweep from -1.064 to +1.064 V, the convert bench on the
   core of commit c17219a read 221.38 LSB rms at ff_hot: the first code was 480 against 40 from
   the model, and the loop ran to the rails (signoff sim of convert with the new tone, extracted).
   The large_input bench decided all four of its +-1.15 V frames wrong there, and right at tt,
   ss_cold and ff at 1.62 V. The old tone reached only 0.90 V, and the large-input case held
   750 mV. In a copy of the large_input deck with the comparator's nodes saved (ff_hot,
   +1.15 V), top_n stood at 0.08 V, so its finger was in triode and cs1 rode on x_n. x_n led
   by 35 mV when late rose 4.5 ns after clk_cmp, but with the tails open cs3 and cs12 still
   stood at 0.76 V and went on charging both x nodes alike, and x_n, which carries cs1 as well,
   rose less. The lead was 2.2 mV at 6 ns and reversed to -9.9 mV at 7 ns.
   In the fast setting the join of cs1 and cs12 now closes from late to the end of evaluation
   as well as through reset. cs12's charge then reaches x mostly through the finger in triode,
   on the side that leads. Versions tried on copies of the same deck and on drawn cores, none
   committed:

   * A separate join of all three sources after late, gated by late and residue_on, held the
     lead near 40 mV with devices added by hand to the extraction, but drawn, its gate net ran
     from the logic rows to the tail rows with 140 fF, about 1.8 uW at 500 kS/s.
   * One join 2 um wide with its NAND among the logic rows kept the sign, but its gate (139 fF)
     closed it about 2 ns after late, and the lead fell to 4.1 mV before the latch decided.
   * A NAND3 of residue_on and both residue tail gates, in two rows just below the tail
     switches, with a 4 um join, in both settings. At ff_hot x led by 53 mV at late and by no
     less than 31.5 mV until the latch decided, and the convert bench read 37.76 uW at tt. But
     the noise at tt, 1.62 V, 125 C rose from 414.71 to 419.15 uV. The NAND's input tracks
     added 36 to 56 fF to the residue tail gates, so x started 0.24 ns later in the low-noise
     setting, and evaluate_b, freed of the old join, brought late 0.11 ns earlier: a window of
     12.33 ns against 12.69 ns. The join after late also lowered the low-noise first stage's
     gain.

   Each later step was judged by the noise bench at tt, 1.62 V, 125 C and the decision bench at
   ss, 1.62 V, -40 C and 125 C (signoff sim, extracted, never committed). One mixed row for the
   NAND read 419.95 uV. Stronger low-noise tail gates read 417.03 and 415.44 uV, but slowed
   the low-noise decision at ss_cold to 24.935 ns, since x stands higher when the second stage
   starts. No join at all in the low-noise setting read 417.87 uV, with the first stage's
   gain at late 0.323 against 0.328. The join kept to reset in the low-noise setting read
   415.21 uV and 24.98 and 30.8 ns, and with ramp_ln 4.22 um 414.01 uV and 25.03 and 30.9 ns.
   Growing the two buffers after the first and the set-reset latch about twofold a stage took
   0.36 ns off at ss_cold and 0.25 ns at 125 C. The low-noise tails now run as before the
   change, and the join's enable comes from two NORs among the logic rows (join_en, 143 fF, which
   switches once a frame). With ramp_ln 4.23 um the noise reads 413.47 uV at tt and 461.27 uV
   at ff against 414.71 and 461.39, and the low-noise decision takes 30.7 ns at ss, 1.62 V,
   125 C, the listed figure (variant runs of the committed sizes). 4.22 um read 461.83 uV at ff.
   The signal group's fast switch sets the weight ratios. At 0.48 um the model bench read
   b_ratio 1.121 at tt, and at 0.49 um a_ratio 0.972, 1.009 and 0.909 and b_ratio 1.046, 1.089
   and 0.921 at ss_cold, tt and ff_hot, with real zeros (signoff sim of model, ramp_ln 4.22 um,
   otherwise the committed sizes). With +-1.15 V at the pins x leads by 51 mV at late at
   ff_hot and by no less than 31.2 mV until the latch decides, 8.5 ns after clk_cmp (copy of
   the large_input deck with nodes saved, the same sizes).
   On commit 1a028ff itself the noise reads 386.17 uV at ss, 1.62 V, 125 C, the low-noise
   decision 24.667 ns at ss_cold and 30.7 ns at ss, 1.62 V, 125 C, core_decision 17.855,
   24.667 and 16.200 ns at tt, ss_cold and ff_hot, and the large_input bench decides every frame
   right at tt and ss_cold (signoff sim and signoff run of signoff/core.toml, extracted). The
   core passes DRC and LVS and measures 221,652 um2 with 7,046 fF of wiring.

A decision after a large one followed the integrators at ss_cold
   The second_decision bench samples +-0.656 and +-0.772 V at the pins, holds int1 and int2
   against the input (+-0.78 and +-0.10 mV, +-4.0 and +-0.8 mV), moves capacitor 8 and reads
   decisions 1 and 2 in the fast setting. On the core of commit 891c330 decision 2 came out
   positive on -16.4 and -121.9 mV at the top plates and negative on +121.9 mV at ss_cold, and
   every decision was right at tt, ff_hot and ss, 1.62 V, 125 C (signoff sim, extracted). After
   late in decision 1 the join drained cs12 with cs1 through the finger on the lower top plate,
   while cs3 stayed up, and nothing brought cs3 down in reset. With XMjoin3 removed from the
   later extraction, cs1 and cs12 stood at 0.788 V and cs3 at 0.933 V at decision 2's edge, so
   the 3x pair conducted first and decision 2 went by the residues. Decision 2 on -129 mV at
   ss_passives_low came out wrong as well.

   XMjoin3 now joins cs3 to cs12 on join_b, so the three common sources meet through every
   reset except in test mode, and cs3 follows the others after late in the fast setting. At
   ss_cold all three stand at 0.8006 V at decision 2's edge, within 0.05 mV of each other. The
   repair moved the figures of other rows, so each version was run against the noise, power,
   weight and decision rows (signoff sim, extracted, none committed):

   * XMjoin3 4 um wide: every second_decision case right at the three corners and at ss,
     1.62 V, 125 C, and the convert bench 0.7071 and 0.6614 LSB rms at tt and ss_cold. But the
     noise at ff, 1.62 V, 125 C read 461.49 uV against 461.27 on the old core, the power
     39.2147 uW at tt against 39.1378 on the old core with the same tone, and a_ratio fell to
     0.955 at tt and 0.927 at ss_cold. The old cs3 had started every decision a little higher
     than cs1 and cs12, which had raised the fast setting's int1 weight.
   * 2 um: 461.47 uV and 39.1833 uW. The 4 um join with its NAND twice as wide: 461.46 uV.
   * ramp_ln 4.24 and 4.25 um with the 4 um join: 461.46 and 461.29 uV, but the low-noise
     decision at ss, 1.62 V, 125 C took 30.749 and 30.8 ns against 30.7.
   * A 2 um join with a NAND3 of its own that added ln_b, closed only around fast decisions:
     460.27 uV, but b_ratio 1.188 at tt against at most 1.15 and 39.4674 uW, since the
     low-noise decisions then began from whatever level the last fast one left.
   * 1 um: 461.39 uV and 39.1636 uW, and with Xjoin_ln twice as wide 461.48 uV.

   XMjoin3 is 1 um wide, and the signal group's low-noise tail switch is 0.85 um against
   0.84 um for a residue unit, which raises the signal pair's share of the low-noise current
   by about 1 %. The noise then reads 410.22, 383.01 and 458.13 uV at tt, ss and ff, 1.62 V,
   125 C, against 413.47, 386.17 and 461.27 before, and the low-noise decision at ss, 1.62 V,
   125 C stays at 30.7 ns. On copies of the large_input deck at +-1.2 V with the comparator's
   nodes saved, x leads by at least 52.5, 54.6 and 20.6 mV at late at ff_hot, ff, 1.62 V,
   125 C and ss_cold. A low-noise decision 2 after decision 1 on -597 mV leads by 3.45 mV at
   late at ss_cold (copy of the second_decision deck with low_noise raised before decision 2).

   The repair moves the offsets of the mismatch samples. On the old core the offset bench read
   setting differences of 0.18 to 3.61 mV at tt, with sample 7 beyond the 2.34 mV limit. With
   the 1 um join they read 0.00 to 4.39 mV on samples 1 to 8, and with the final sizes 0.12 to
   4.45 mV, with samples 4, 8 and 9 (4.45, 3.36 and 3.46 mV) beyond the limit and sample 7 at
   0.64 mV (signoff sim of offset, extracted). Without mismatch the difference stays at 0.31 mV.
   The fast setting's weights moved (a_fast 3.011 to 2.867 at tt), since cs3 no longer starts
   from a level of its own. How much of each sample's change comes from that level, which its
   own fingers used to set, was not separated. The miss stands in signoff/pending.

Open failures
-------------

These are measured misses without a fix yet; each stands in signoff/pending with its figure.

The timer ramp swings beyond both rails
   The ramp's long nfet has about 34 fF of gate against a ramp node of about 10 fF. When the
   timer turns it on, the forming channel draws its electrons from the ramp and lifts it to 2.35 V
   before it falls, and when reset turns it off, the channel's charge drives the ramp to
   -0.62 V (extracted core at tt). The NOR's pfet then sees 2.42 V from gate to source, and the
   ramp's pfet as much from drain to source, against the 1.98 V that the kit's 1.8 V devices
   allow. The ramp reaches 2.40 and -0.49 V at ff_hot and 2.19 and -0.69 V at ss_cold
   (extracted), and 2.54 and -0.84 V at tt on the schematic. ramp_ln follows the high swing
   through its switch, to 2.27 V at ff_hot. With the long nfet's gate tied to vdda and a
   minimum nfet switching its source, the low swing went (0.00 V) but the high one stayed
   (2.55 V, schematic at tt). All figures come from copies of the core_decision deck with a
   1 mV input and the comparator's nodes saved, commit 374e4da.

The first stage loses its difference after the timer at ff_hot
   In the fast setting at ff_hot the extracted core's x rises to 0.70 V while the common
   sources sit at 0.77 V, so the fingers reach triode and join x_p to x_n through cs1, cs3 and
   cs12. For a 1 mV input the x difference peaks at 0.25 mV 5 ns after clk_cmp, is 0.22 mV
   when late rises and has gone 3 ns later. d then carries 0.04 mV for each mV of input (0.77 in
   the low-noise setting, where x reaches 0.83 V), so every fast decision at ff_hot is set by
   the latch's own offset. Pulling the common sources to vss once late rose made it worse,
   since they then started each decision from 0 V. The integration must end while x stays
   below the common sources by a margin at ff_hot. Same decks as above.
   With the systematic offset removed every decision at ff_hot follows its input (commit
   4cf63ed). How close x comes to the common sources there was not measured again.

The extracted comparator draws twice the schematic's charge
   A fast decision draws 3.2 to 3.9 pC from vdda on the extracted core and 1.2 to 1.4 pC on
   the schematic, and a low-noise decision 11.6 to 12.5 pC against 6.8 to 7.8 pC (tt, same
   decks). Eight fast and one low-noise decision at 500 kS/s make 36.6 uW, which accounts for
   the converter's 36 uW. Of the 2.2 pC extra in a fast decision, about 2.1 pC is extracted
   wiring charged each decision. The largest items are evaluate and evaluate_b (0.41 pC),
   the common sources (868 fF, 0.35 pC), gate2_f_b (0.20 pC), run (0.14 pC) and late_x, late
   and timer (0.21 pC). The low-noise decision's extra comes mostly from x_ln, which the slower
   timer lets rise to 0.51 V instead of 0.37 V (2.1 pC on 7.5 pF a side).
   With the tail switches moved below the first stage their gate nets carry 139 to 162 fF
   instead of 22 to 38 fF, and the convert bench reads 36.38 uW at tt (signoff sim of convert,
   commit 2786ad3, extracted), against 34.51 uW before.

The extracted core decides in 31.5 ns at tt, 1.62 V, 125 C
   The core_decision deck at tt with vdd 1.62 V and 125 C gives 31.5 ns against 25 ns
   (signoff sim, commit 374e4da, extracted). Sign-off runs that deck at its three corners only,
   while the comparator_noise row is taken at this supply and temperature.
