Comparator
==========

The comparator decides on ``alpha vtop + a v1 + b v2`` with the three weighted pfet_01v8_lvt pairs
of the plan (1 : 3 : 12 units), and adds gain ahead of its latch. It has one signal path for
both settings. The low-noise setting, used for decision 9, switches in capacitance on every
integrating node and a stronger tail, and so takes more time; it uses the same input fingers,
the same second stage and the same latch as the fast setting of decisions 1 to 8.

Stages
------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Stage
     - Circuit
     - Low-noise setting adds
   * - first (x)
     - 16 units, one 60 um finger a side each, on three common sources (cs1, cs3, cs12) with one
       fast and one low-noise tail switch a unit, fed from a tail capacitor recharged in reset;
       all three joined through reset, and from late on in the fast setting;
       x reset to vss; n-wells on vdda
     - x_ln (9 MIM units of 20 um a side, 7.5 pF), the second tail bank (22 MOS capacitors),
       the stronger tail switches
   * - timer
     - a ramp discharged by a long nfet from the start of evaluation; when it crosses the NOR
       threshold, late rises, the first stage's tail switches open (x is frozen) and the second
       stage starts
     - the ramp's second capacitor
   * - second (d)
     - a pfet_01v8 pair, 48 um by 0.75 um, with gates on x, charging d from vss
     - d_ln (one MIM unit of 15 um a side) and a stronger tail
   * - latch
     - an nfet StrongARM with nfet_01v8_lvt inputs on d; e nodes carry 25 fF each
     - e_ln (one MIM unit of 8 um a side)
   * - output
     - the latch outputs stop the tails through one NAND; a set-reset latch, three inverters
       away (a minimum one, then about twice the size a stage), holds the decision through reset
     -

The first stage's gain from the signal pair to x is ``(gm/Id) x / 16`` at the moment the timer
freezes it, about 0.27 with x near 0.4 V: the 3x and 12x pairs carry 15/16 of the current
that charges x. x cannot swing much further at ff and 125 C, where the lvt fingers leave
saturation near 0.5 V, so the second stage supplies the gain that keeps the latch's own noise
and offset small at the signal pair.

After late the tails are open, but the common sources still hold charge that goes on into x.
With a large input the finger on the lower top plate is in triode, so cs1 follows that side's
x. In the fast setting, which takes the large inputs, cs1 is then joined to cs12, and cs12's
charge reaches x mostly through that finger, on the side that leads, instead of lifting both
sides alike and erasing the lead. In the low-noise setting, whose residues are small, the join
closes through reset alone: after late it lowered the first stage's gain there, and the noise
with it.

Through reset cs3 is joined to cs12 as well, so every decision that follows another starts with
the three common sources at one level. Otherwise cs3 stays up after a large fast decision that
drained cs1 and cs12, its pair conducts first in the next decision, and that decision goes by
the integrators' residues instead of its input (the second_decision bench, ss_cold).

Test mode (residue_off high) opens the 3x and 12x tail switches and adds four fast switches to
the signal pair's tail, so the first stage's gain is about 2.8 and the test setting's noise is
low.

Noise estimate
--------------

The noise bench (``benches/noise.py``) gives a .noise estimate of the comparator referred to the
signal pair, in each of the three settings. It runs the measured decision twice, at +0.5 mV and
at -0.5 mV, and reads every window and gain from these two transients.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Term
     - Window or hold point
     - Referred through
   * - first stage (x)
     - from x's rise after clk_cmp to late, the timer's end of integration
     - the .noise input (the signal pair)
   * - second stage (d)
     - from d's rise after late to the hand-over, weighted as the latch's input pair reads it
     - x's gain over the second stage's window
   * - latch input pair (e)
     - from e's fall after late to the hand-over
     - d's gain over e's window
   * - regeneration
     - from the hand-over on, with the regeneration's time constant
     - out's gain at the hand-over, extrapolated back along the regeneration
   * - reset of x, d and e
     - kT/C of each node's capacitance in reset
     - the gain of that node, as for the stage it feeds

A stage's own start is where its node's common mode has moved by 1 % of vdda from its level at
the controlling edge, so that a lift through coupling before late does not count. The latch
takes over (the hand-over) when the common mode of out has fallen by 5 % of vdda from its level
at late, near the peak of e's gain. Each gain is the difference at +0.5 mV less that at -0.5 mV,
over 1 mV, so that each stage's own imbalance cancels. Each stage's .noise deck is held at the
middle of its window, at the mean of the two runs' levels.

x's window is lengthened in proportion to any growth of its gain after late. In the low-noise
setting the timer freezes x, and in the test setting x's gain grows by about 1 % after late at
tt. In the fast setting the common sources go on feeding x, and its gain grows from 0.129 at
late to 0.192 over the second stage's window (tt, 1.62 V, 125 C). The lengthening assumes that
the charge after late brings as much noise for each unit of signal as the tail current does in
the middle of the window.

The regeneration term holds d, e and out at the hand-over and takes the differential noise
current into out. The held latch regenerates with a time constant of 0.6 to 1.3 ns, while the
transients show about 0.3 ns, because in the held latch e can't follow out. The bench therefore
takes the time constant from the transients, where out's difference grows from 4 to 16 times
its value at the hand-over. The same fit extrapolates out's gain back to the hand-over. The
regeneration adds 1.3 % (tt) and 1.8 % (ff) in power to the low-noise figure.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Process corner, 1.62 V, 125 C (uV rms, estimate, extracted)
     - low-noise
     - fast
     - test
   * - tt
     - 415.4
     - 1593.5
     - 250.5
   * - ff
     - 467.1
     - 1589.8
     - 267.0

These come from the noise bench (``signoff sim`` at tt and ff_hot with vdd 1.62 V and 125 C,
commit 41f1afd). The low-noise figure misses the comparator_noise row at both.
Each setting's terms are printed in the bench's log.

Figures
-------

The first two rows come from the schematic with estimated wire loads, before the core was
drawn; the rest from the sign-off run of commit 4a25acd on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Run
   * - noise_uv, tt process, 1.62 V, 125 C (estimate, schematic)
     - 408 uV
     - noise bench at tt with vdd 1.62 and 125 C
   * - terms: first stage, second stage, latch, reset x, reset d, reset e (schematic)
     - 243, 272, 123, 120, 62, 10 uV
     - same run
   * - noise_uv at ss, tt, ff process, 1.62 V, 125 C (estimate, extracted)
     - 368.4, 388.6, 431.0 uV
     - noise bench, sign-off run
   * - noise_fast_uv, noise_test_uv at tt process, 1.62 V, 125 C (estimates, extracted)
     - 1011, 170 uV
     - same run
   * - decision delay, 0.5 mV, worst setting, tt, ss_cold (extracted)
     - 18.58, 25.09 ns
     - decision bench, sign-off run
   * - decision delay at ff_hot (extracted)
     - no decision in the residue-on settings
     - same run
