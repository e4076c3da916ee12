Design review
=============

The faults below were found in the plan before any circuit was drawn, by calculation
from the plan and the kit's model files with no simulation. Cases S1 to S4 came from a
later reading of the plan and the specification. Each row names the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Loads that carry the whole tail current hold the folding gain near 2, so the
       latch offset over that gain takes the untrimmed transition error past 0.2 LSB,
       and a larger latch slows the ring past 6 ns.
     - serious
     - A thin hv PMOS preamplifier with a gain of 4 to 6 sits in front of every
       StrongARM latch. Ring common mode 0.8 to 1.1 V, ring node budget 0.45 pF.
     - ``linearity`` prints folding_gain_min and the ring common mode at every corner;
       ``mismatch`` (transition_sigma); ``settling``
   * - 2
     - Load mismatch was missing from the error budget. A 44 um2 load gives about
       0.1 to 0.16 LSB at the input.
     - serious
     - Loads of at least 400 um2, and a 0.05 LSB term in the budget.
     - ``mismatch`` with rppd mismatch models on
   * - 3
     - With two pairs beyond the range the end crossings lack a neighbour 16 LSB away,
       and their residue moves them by up to 1.3 LSB at 110 C.
     - serious
     - Seven pairs per folder, from -24 to 84 LSB, with an odd count so each folder
       stays saturated beyond its last pair.
     - ``linearity`` at every corner prints the worst nominal transition; ``inl``
   * - 4
     - Folder taps at 2 + 4j + 16i read every code 2 low.
     - moderate
     - Taps at 4j + 16i, so the fine position is x mod 32.
     - ``ramp`` (ramp_codes_typical); ``tests/encoder_tb.sv``; the ``logic`` bench
       (row ``logic_bench``) checks every code from -14 to 78 LSB against the ideal model
   * - 5
     - A 2-bit fold wraps out-of-range inputs, so 0.78 V reads 61 to 63.
     - serious
     - The encoder takes a 32 LSB window from the coarse region and saturates to
       0 or 63; valid from 0.69 to 1.41 V for coarse errors under 6 LSB.
     - ``ramp`` runs from 0.795 to 1.315 V; ``tests/encoder_tb.sv`` sweeps -14 to 78 LSB
       with coarse errors up to 5 LSB; the ``logic`` bench drives the encoder from the
       model's comparators with every combination of the three coarse errors from -5 to
       +5 LSB; the planted fault ``window_boundary`` must fail it
   * - 6
     - Bisecting offset on t6 and gain on t58 in turn does not converge.
     - serious
     - Gain is bisected first on t58 - t6, then offset on t6.
     - ``tests/test_trim.py`` on a synthetic transfer with gain errors of +0.7 and -0.7 LSB
       and an offset; the ``trim`` bench (rows ``trim_words_frozen`` and
       ``trim_reference_shift``)
   * - 7
     - The extended string leaves no room for trim between references of 0.74 and
       1.36 V.
     - moderate
     - References of about 0.56 and 1.52 V, fixed by the ladder design.
     - ``linearity`` prints the untrimmed offset and gain
   * - 8
     - Switch on-resistance drift between corners moves the gain of frozen words by
       up to 1 LSB.
     - moderate
     - A drift budget of 0.2 LSB a transition; segments and legs from one unit.
     - ``linearity`` (offset_error, gain_error) at slow_cold and fast;
       ``benches/blocks/ladder_dc.sp``
   * - 9
     - CPU time of the sign-off run can pass 100 minutes on 2 cores.
     - moderate
     - Budget of 150 CPU-minutes; faults aim at one-corner rows.
     - CI wall time and CPU time, recorded in the README; ``ci_time`` in
       ``signoff/pending`` while it is over the aim
   * - 10
     - With the encoder in co-simulation the power deck leaves out the logic.
     - moderate
     - ``power`` runs the encoder as its sg13g2_stdcell netlist on the kit's
       transistor-level cells.
     - ``power``
   * - S1
     - A coarse preamplifier fully switched by VIN at 1.30 V drives one thin-oxide
       latch gate to twice its common mode, up to 1.6 V.
     - serious
     - The preamplifier loads share one rppd to VSS, two lv PMOS clamp the output swing,
       the latch's stack nodes are equalized instead of pulled to VDDD, and the
       preamplifier outputs are shorted once the latch has decided. The latch gate stays
       at 1.10 V or below at every corner.
     - row ``latch_gate_peak`` of the ``comparator`` bench, at every corner
   * - S2
     - References at their ideal values make sign-off trim a converter that needs no
       trim, so swapped trim bits go unseen.
     - moderate
     - The trim runs must use references shifted by a few LSB both ways, and every
       one of the 15 steps of each word is checked.
     - row ``trim_reference_shift`` of the ``trim`` bench (four shifts of 2 LSB);
       ``benches/blocks/ladder_dc.sp`` checks all 15 steps of each word
   * - S3
     - The linearity and settling rows name the extracted core, but a configuration
       of kind models simulates the schematic.
     - serious
     - The core is drawn, and the configuration gives it its layout, so the linearity,
       mismatch and settling benches simulate its extraction.
     - ``signoff/trafold_core.toml`` (DRC, LVS, extraction); the ``linearity`` and
       ``settling`` rows
   * - S4
     - The mismatch row was budgeted at typical only, while it was read as running at
       four corners.
     - moderate
     - None needed. signoff runs a row with samples at its typical corner only, so the
       30 samples run once, and the drift of the ladder between corners does not enter.
     - ``mismatch``

Second review: the core's second cut
------------------------------------

The first cut missed settling, the gain error at slow and the mismatch row, so the core was
planned again and the new plan was reviewed by hand calculation and a small linear model of
the ring, with no circuit simulation. Each finding below is fixed in the second cut.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 11
     - One load discharges four ring nodes, so with 0.35 pF a node and a gain of 2 the
       slowest differential ring mode is 7.5 to 9.6 ns. Gain and time constant rise
       together (G/tau about k g0/sum C), and sinks raise both.
     - serious
     - The load is chosen from the settling row first and the gain is read off. The
       comparator input is cut to 25 to 50 fF a node, and g0 is raised inside the power
       limit.
     - ``core_step`` prints folding_gain and ring_tau_ns at tt and slow (``make blocks``);
       ``settling``; ``transition_sigma``
   * - 12
     - While a common source slews, its pair gives no current, so a step leaves about
       58 LSB of input-referred error at slow, and 0.5 LSB takes ln(E0/0.5) time constants
       after the slew.
     - serious
     - Settling is budgeted as slew plus ln(E0/0.5 LSB) time constants, in both step
       directions, with pairs sized for a 2 ns slew at slow.
     - ``settling`` (both steps, slow and slow_cold); ``core_step`` prints slew_ns
   * - 13
     - Sinks on the summing node starve both output cascodes for 4 to 5 ns after a rising
       step.
     - serious
     - The sinks sit on the ring folder nodes, on the load side of the cascodes, and are
       sized against the smallest transient current of their node.
     - ``core_step`` prints the smallest cascode and sink currents in both step directions
   * - 14
     - Nine 500 um drains on a summing node under a cascode that carries 1.5 tails give a
       1.2 ns pole.
     - serious
     - The cascode carries the whole output current.
     - ``core_step``; ``settling``
   * - 15
     - The mismatch budget left out switched-tail and comparator terms and took the worst
       of 30 samples as 1.2 times the mean.
     - serious
     - Mean budget 0.134 LSB (worst of 30 about 0.195): tail units of four times the area,
       large sinks, comparator share 0.08 LSB.
     - ``transition_sigma``; the ``mismatch`` bench prints each device class's share
       (share_pairs_lsb, share_tails_lsb, and so on)
   * - 16
     - The window that saturates to codes 0 and 63 was given in volts, and at slow the
       outer crossings move 1 to 2 LSB inward.
     - moderate
     - The window is stated in LSB (-14 to 78), and headroom is checked at 1.4094 V.
     - ``tests/encoder_tb.sv`` and the ``logic`` bench across -14 to 78 LSB with coarse
       errors up to 5 LSB; the ``window`` bench (``make window``) measures the window at
       each corner on transistors, decoded by the encoder itself, and the datasheet gives it

Third review: the built second cut
----------------------------------

With the whole converter built, its netlists, benches, measurement code and documents were
read by hand calculation, and its settling run at slow was taken apart by changing one
thing at a time. Each finding below was checked by a run before it was kept. Findings 22
and 23 are not faults, and the runs that show it are named beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 17
     - The model gave every fine comparator the nominal offset and fitted the pair
       offsets from the nominal sweep, so ``sndr_5mhz`` left out the largest error term.
     - serious
     - As a mismatch sample, the model bench fits each pair offset from the sample's own
       sweep (core split as drawn) and searches all 16 fine and 3 coarse comparators. A
       project row holds the SNDR at 35 dB in each of five fixed-seed samples. The
       datasheet states the SNDR with and without mismatch.
     - row ``sndr_5mhz_mismatch`` (met, 36.62 to 37.08 dB at tt since finding 39 was
       mended); ``tests/test_model.py`` on the offsets of a sample
   * - 18
     - Settling took its final value as the mean of the last 10 ns of a 50 ns window, so
       a slow residue counted as settled.
     - moderate
     - The final value is the settled level of the deck's own ``.dc`` at the step's end
       level. The two did not agree within 0.05 LSB: at slow the old final value lay up
       to 0.188 LSB from the settled level, because the ladder taps recover with a time
       constant of about 130 ns (design notes, Settled level of the settling bench).
     - ``settling``; ``tests/test_settling.py`` with a slow second exponential that the
       old rule hides
   * - 19
     - A folding signal with a notch gave one transition and a clean DNL while its code
       went 5, 4, 5.
     - moderate
     - Every wrong-way or repeated crossing from 0.80 to 1.30 V counts as a missing code in
       ``linearity``, and as ``wrong_crossings`` in ``mismatch``, with a project row at 0
       in every sample.
     - rows ``no_missing_codes`` and ``no_wrong_crossings``; ``tests/test_notches.py``
   * - 20
     - About 95 % of the 15.7 ns of settling at slow is the core: the common sources slew
       for about 3 ns, and the ring's common mode swings by up to 258 mV and recovers with
       a time constant of 2.7 to 3.3 ns.
     - serious
     - The third cut takes the levers in order (comparator offset, common-source charge,
       tail current). The settling bench prints the ring common-mode excursion, its
       recovery time constant and the slowest common-source slew, so that each attempt is
       compared on the same figures.
     - ``settling`` at slow and slow_cold (``ring_cm_excursion_rising_mv``,
       ``ring_cm_tau_rising_ns``, their falling pair and ``cs_slew_ns``); row
       ``settling`` stays in ``signoff/pending``
   * - 21
     - The input capacitance (22.5 to 24.5 pF, a 1.15 ns pole through 50 ohm) was in no
       document.
     - moderate
     - The datasheet gives the input capacitance at each corner and three input levels
       with its pole through 50 ohm, the reference currents, the IBIAS voltage and the
       supply currents.
     - the ``input`` bench (``make input``) at the four corners; the ``power`` deck's pin
       currents at tt; ``tests/test_input_bench.py``
   * - 22
     - The bias reference loop was suspected of ringing, with the gate filter inside the
       diode loop.
     - none
     - None needed. IBIAS reaches the large VBP decoupling through the filter resistor,
       so the loop has one dominant pole. With the whole converter at tt and the clock
       held low, a 1 % step of IBIAS moves VBP by -1.44 mV with no overshoot (0 %), and VBP
       comes within 1 % of its level at 3 us after 1.7 us.
     - ``benches/blocks/bias_step.sp`` (``make blocks``), extracted core, other blocks
       schematic
   * - 23
     - The coarse delay copy (2.5 ns) is shorter than the fine path's lag (3.5 to
       4.4 ns), which was suspected of the 24 dB SNDR at 20 MHz.
     - none
     - None needed. With the parameters of the model's tt run, the 20 MHz SNDR reads
       24.33 dB for every coarse delay from 1 to 3 ns, and 37.66 dB with no fine lag and
       no coarse delay, so the fine path's own bandwidth is the whole cause. The stretch
       row needs a faster core (finding 20).
     - the model at 20 MHz with the coarse delay and lags changed in its parameter file
       (design notes, The 20 MHz stretch row)
   * - 24
     - The clean-clone CI run held to two cores took 113.8 minutes and 221 CPU-minutes,
       six minutes inside the limit, so any added row risked a run past it.
     - serious
     - Cheaper ramps, mismatch samples, model runs and power step, with every row's
       figure checked against the run before (design notes, Sign-off over the 2-core
       budget). Counted from the machine's CPU counters, the clean-clone run took
       16 minutes and 79 CPU-minutes on 8 cores and 38 minutes and 72 CPU-minutes on two.
     - the CI wall and CPU times recorded in the README with each landing

Fourth review: the drawn core's wiring
--------------------------------------

The drawn core was read from the GDS that ``layout/trafold_core.py`` writes, against the
kit's sheet resistances, its current limits (SG13G2 Process Specification, section 2.15) and
its layout rules, and the drawn resistances were put back into the schematic one net class
at a time. The core was also extracted with resistance by the sign-off's own extraction.
Finding 33 is fixed; the others are not. The wiring is redrawn in the next cut of the
layout, and until then each of those findings stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 30
     - Every bus is 0.4 um Metal2 and every spine 0.3 um Metal3. A band's VDDA bus (about
       256 ohm) feeds nine tails from one end, so the far tail sits about 115 mV low, and
       the converter loses 34 codes at tt with those resistances alone. The buses also
       carry more current than the kit allows.
     - serious
     - Open. Straps in the top metals fed from one star through matched trunks, with
       budgets for VDDA spread, VIN skew and current.
     - ``core_wiring_resistance`` and ``core_current_limits`` in ``signoff/pending``
   * - 31
     - The folder nodes carry cascode and load current on 0.3 um Metal3 tracks, and ring
       taps sit on track that carries load current. With these tracks alone the DNL is
       0.42 LSB and the INL 0.58 LSB at tt.
     - serious
     - Open. Ring and comparator taps from one joining point on metal that carries none of
       the DC, and equal tap-to-load resistance across the eight folder nodes.
     - ``core_wiring_resistance``
   * - 32
     - Single Via2 and Via3 cuts carry 0.45 to 2.2 mA against 0.4 mA a cut.
     - serious
     - Open. Via stacks of several cuts, every branch at most 75 % of its limit.
     - ``core_current_limits``
   * - 33
     - In the sink rows parts of N+ active lie 21.3 um from the nearest substrate tie
       against the 20 um of rule LU.b, and the kit's DRC deck reports nothing.
     - moderate
     - Fixed. A substrate tie beside every sink device; the layout script checks rule
       LU.b part by part (``layout/tie_distance.py``) and refuses a layout with any part
       out of reach. Every part of the core's N+ active lies within 11.37 um of a tie
       (``make gds`` at 7040f1f).
     - the layout script's check (``make gds``), ``tests/test_tie_distance.py`` with the
       planted ``sink_ties_every_second``; ``core_tie_distance`` (a ``tool:`` row)
   * - 34
     - A common drop on VDDA or VSS moves the folding gain, the ring common mode and the tail
       headroom, none of which the trim reaches.
     - serious
     - Open. VDDA at most 1 mV below the bias reference at every tail, VSS within 10 mV.
     - ``core_wiring_resistance``
   * - 35
     - The first per-net budgets together gave 0.068 LSB of transition shift at slow
       against 0.05.
     - moderate
     - Open. Allocations derived at slow, about 0.04 LSB in all.
     - ``core_wiring_resistance``
   * - 36
     - The extraction holds typical resistance at 27 C, which understates the wiring at slow.
     - moderate
     - Open. Extracted resistances scaled by 1.75 at slow, via stacks sized for 20 ohm a cut.
     - ``core_wiring_resistance``
   * - 37
     - A 10 ohm limit from pair drain to cascode would cost 0.15 to 0.3 pF a summing node.
     - moderate
     - Open. An Elmore budget of 30 ps at 110 C on the summing lines instead.
     - ``core_current_limits``
   * - 38
     - On the sign-off's extraction with resistance the landed core gives DNL 0.615 and INL
       1.108 LSB at tt, and DNL 0.850, INL 1.699, offset 1.192 and gain -1.407 LSB at slow,
       with the ring common mode at 1.14 to 1.53 V.
     - serious
     - Open. The wiring is judged on that extraction at slow and tt, with the binding limits
       and a 0.05 LSB shift against the capacitance-only extraction.
     - ``core_wiring_resistance``
   * - 39
     - Unequal fine-path lags moved a 5 MHz sine's transitions over an LSB: 33.9 dB on
       transistors, hidden by the model's four lags.
     - serious
     - VIN capacitors on summing nodes, lag resistors at fine inputs; model lags per transition.
     - ``sndr_5mhz_transistors``, ``sndr_model_agreement``
