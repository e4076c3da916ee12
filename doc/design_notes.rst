Design notes
============

Each entry is a failure met while the first cut was built, with its cause and its fix, or
the reason it stays open. Figures name the run that made them, and all of them come from
schematic simulation.

Folding gain far below the plan
-------------------------------

The first core, with 7 pairs per folder 16 LSB (125 mV) apart, reached a folding gain of
only 0.90 at tt (``linearity``, tt) against the planned 2. The bound G <= (gm/ID) V_CM / 7
leaves out the cancellation by the neighbouring pairs of a folder. An hv PMOS pair at
50 uA a side has a transfer width of at least 80 mV even in weak inversion, so its
neighbours 125 mV away take back part of its slope. Wider pairs raise the slope but add
drain capacitance on the ring, so the ratio of gain to ring time constant stays near
0.4e9/s against the 1.5e9/s that the plan needs. The pairs were made w=400u l=0.4u as the
best compromise found. The plan needs revising here (fewer pairs per output, more spacing
between them, or gain elsewhere), and that change needs its own review.

Slow corner loses the end transitions
-------------------------------------

At slow (ss, 110 C, 2.97 V) the same core gives a folding gain of 0.35 on average and
0.03 at its worst crossing, and ``linearity`` finds 4 missing codes at the ends of the
range. The operating point there is healthy (every tail at 100.0 uA, tail source 0.12 V and
cascode 0.6 V above saturation). The loss is in the sum of a folder's pairs: at ss and
110 C the hv PMOS keeps a slope factor of about 1.56 even in deep weak inversion, so a pair
125 mV from balance still splits its current 89/11, and the alternating sum of seven pairs
shrinks far faster than kT/q alone would say. At the ends of a folder the truncated sum
keeps only about 8 % of full swing, which moved transitions 2 to 6 and 54 to 60 by up to
4.3 LSB. A longer L does not help this device at equal W/L.

Three attempts were run with the real ladder, level shifters and bias (DC sweep, words 8):

.. list-table::
   :header-rows: 1

   * - Core
     - Gain at tt, mean (min)
     - Gain at slow, mean (min)
     - Worst error at slow
     - Missing codes at slow
   * - first cut, pairs 400 um
     - 0.90 (0.84)
     - 0.35 (0.03)
     - 4.3 LSB
     - 4
   * - pairs 1600 um
     - 1.71 (1.64)
     - 0.88 (0.74)
     - 0.73 LSB
     - 0
   * - pairs 800 um
     - 1.39 (1.32)
     - 0.67 (0.53)
     - 1.13 LSB
     - 0
   * - pairs 1600 um, ring segments twice as long
     - 1.82 (1.74)
     - 0.94 (0.79)
     - 0.70 LSB
     - 0

The last one is kept, because it is best on every static figure at every corner. A longer
ring segment divides the folding signal less, and the ring carries no common-mode current,
so the common mode does not move. The price is settling, which becomes three times slower
(next note). The folding gain at slow stays below the planned 1.7, and the untrimmed gain
error at slow is 1.37 LSB (``linearity``, slow), so the gain_error row misses there.

Settling far beyond 6 ns
------------------------

Every folder output carries seven pair drains against a load of about 2.8 kohm, which the
ring common mode of 0.8 to 1.1 V fixes. With 400 um pairs the time constant is about
4.5 ns, and with 1600 um pairs about 18 ns. Each common-source node also slews by up to
0.5 V at 100 uA after a full-scale step, and VIN drives 28 pair gates through 50 ohm. The
first cut settled in 29.9 ns at slow in the whole-converter bench (``settling``, slow), and
the kept core does not settle within its 30 ns window. The settling budget of the plan
(0.45 pF, 1.1 ns) cannot hold with seven drains per output, so the row stays open until the
core is replanned.

Mismatch beyond the budget
--------------------------

The first mismatch samples of the kept design (``mismatch``, tt, three samples) give an
untrimmed RMS transition error of 0.25 to 0.36 LSB against 0.2. The folder part alone is
0.23 to 0.35 LSB. The tails that are fully switched to either side of a folder add their
current mismatch at its outputs, and a folding gain near 1.8 turns that into a crossing
shift, a term that the plan's budget leaves out. The comparators add about 1.7 to 2 mV rms
of offset at the preamplifier input, against the 1.2 mV that the budget allows. Their input
pair cannot be made larger without adding to the ring load, which is already 94 fF a
node.

Set-reset latch favoured the previous decision
----------------------------------------------

With the NAND set-reset latch on the StrongARM outputs, the latch repeated its previous
decision against 5.5 mV at its input, because the set-reset state loaded the two latch
nodes unequally. Each latch output now drives a two-inverter buffer before the NAND gates
(``benches/blocks/comparator_tran.sp``, all four corners, no wrong decision).

Latch gate overstress on the coarse comparators
-----------------------------------------------

A fully switched coarse preamplifier (VIN at 1.30 V against the tap at 0.894 V) put its
whole 60 uA into one load. The loads now share one rppd to VSS that carries part of the
common mode, so the settled latch gate stays at 1.168 V or below at every corner
(operating point of the comparator with its input fully switched, schematic, all four
corners). A spike of about 0.3 V for 200 ps remains at each
latch reset edge, up to 1.40 V at slow_cold, above the 1.32 V rating of the thin-oxide
device (1.37 V at tt and 1.40 V at slow_cold in ``comparator``, row latch_gate_peak). Removing the stack-node
reset devices cut it to 1.22 V but brought back a wrong decision after a large input, so
that fix was not kept. This case stays open.

Trim switch drift at the extreme words
--------------------------------------

The top trim switches sit near 1.5 V with their body at VSS, and a 100 um switch there
goes from 30 ohm at tt to 74 ohm at slow. Meeting the 0.2 LSB drift limit takes about
42 mm of hv NMOS width in total. The drift stays under 0.2 LSB for words 4 to 12 and
reaches 0.237 LSB at slow for offset 0 with gain 15. These figures come from a sweep of
every word pair at each corner on the circuit of ``benches/blocks/ladder_dc.sp``, schematic.
The sweep script itself is not committed.

Ramp run time
-------------

A transistor-level time point of the whole converter costs about 70 ms, because the PSP
model is evaluated for about 780 devices a few times per point. The first ramp deck, with a
100 ps maximum step, had not finished after 30 CPU-minutes. The ramp now lets ngspice take
steps of up to 0.5 ns between clock edges, the tails of the core and the preamplifiers are
single devices with m=5 and m=3 (the kit divides their mismatch sigma by sqrt(m), so the
spread is that of separate units), and ngspice keeps its usual trtol of 7 with the logic
bridges in the deck (``set xtrtol=7``). The typical ramp deck cut to 150 ns took 74 CPU-s
with that setting and 120 CPU-s without it. The whole ramp still takes about 19
CPU-minutes, against the 10 that the plan budgets.

Coarse input delay left at the first core's value
-------------------------------------------------

The coarse comparators see VIN through an RC copy of a ring node, so that the coarse and
fine decisions see the input at nearly the same time. The copy was sized for the first
core (2.5 ns) and was not changed when the core's pairs grew to 1600 um, whose slowest ring
mode is about 18 ns. The copy now uses one segment of the kept ring and about 3 pF (16 ns).
The coarse windows tolerate 6 LSB of coarse error, so the slow ramp passed with either
value. The mismatch of delays at a 20 MHz input is not simulated yet.

Ladder and trim, second cut
---------------------------

The ladder is one string of 70 rppd units (w=20u l=1.25u, 2 LSB each) from T100 down to
TM40. The four top offset legs sit between VREFP and T100, and the four bottom offset legs
and the four gain legs sit between TM40 and VREFN. Every segment and leg is built from the
same unit, in series or in parallel. Set the references as below (they are the bench
levels in ``benches/trafold_sources.spice``). With both words at 8, tap 0 then lies at
0.7999 V and tap 64 at 1.3000 V (``ladder_dc``, tt, schematic).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - VREFP
     - 1.6127 V
   * - VREFN
     - 0.3857 V
   * - Ladder current
     - 0.79 mA at tt, 0.73 mA at slow, 0.86 mA at fast

A step of TRIM_OFFSET moves one step of leg resistance from the top section to the bottom
one, so the current stays put and every tap rises by about 0.45 LSB. A step of TRIM_GAIN
bypasses 1.25 LSB of string in the gain legs and widens the span of taps 0 to 64 by about
0.5 LSB. Legs of 1 LSB would give only 0.41 LSB there, because 157 LSB of string lie
between the references. The gain legs are below the string, so a gain step also lowers
the taps below the top: t6 moves by -0.75 LSB a gain step at tt (``trim``, tt, schematic).
The trim order absorbs this, but each gain step uses about 1.6 steps of the offset range.

Each leg is bypassed by one switch, and the switch widths halve from bit 0 to bit 3, so
every switch's residue is in proportion to its leg and the 15 steps of a word stay even.

.. list-table::
   :header-rows: 1

   * - Legs
     - Switch
     - Widths, bits 0 to 3
     - Residue a code at tt
   * - top offset, 0.5 to 4 LSB
     - sg13_hv_pmos l=0.4u, well on the upper node, gate OFFSETBn
     - 12, 6, 3, 1.5 mm
     - 0.08 LSB
   * - bottom offset, 0.5 to 4 LSB
     - sg13_hv_nmos l=0.45u, gate OFFSETBn
     - 7.2, 3.6, 1.8, 0.9 mm
     - 0.02 LSB
   * - gain, 1.25 to 10 LSB
     - sg13_hv_nmos l=0.45u, gate GAINn
     - 10, 5, 2.5, 1.25 mm
     - 0.02 LSB

OFFSET0 to OFFSET3 and GAINB0 to GAINB3 are left open. Because the top residue is larger
than the bottom one, an offset step also narrows the span of taps 0 to 64 by about
0.02 LSB.

Each folder tap has a cap_cmim to VSS of 110 um square (about 18 pF) over the middle of the
string, shrinking to 63 um at TM40 and 79 um at T100, 0.38 mm² in all. The table gives the
steps of every word and the largest tap movement, with the second-cut core on every tap,
words at mid-code, the input through 50 ohm (``ladder_dc``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset steps at taps 0, 32, 64 (LSB)
     - Gain steps, span 0 to 64 (LSB)
     - Full-scale step (LSB)
     - 20 MHz full-scale sine (LSB)
   * - tt
     - 0.444 to 0.466
     - 0.449 to 0.559
     - 0.198
     - 0.134
   * - slow
     - 0.432 to 0.455
     - 0.446 to 0.555
     - 0.162
     - 0.114
   * - slow_cold
     - 0.442 to 0.465
     - 0.449 to 0.560
     - 0.172
     - 0.121
   * - fast
     - 0.450 to 0.471
     - 0.450 to 0.561
     - 0.237
     - 0.153

With the words frozen at mid-code, the taps at 0, 32 and 64 move from tt by at most
0.049 LSB at slow, 0.012 LSB at slow_cold and 0.028 LSB at fast (``ladder_dc``, tap error
figures). A sweep of all 256 word pairs on the ladder alone, with its switch gates at the
rails, found at most 0.179 LSB at slow (offset 0, gain 15), 0.117 LSB for words 4 to 12,
0.024 LSB at slow_cold and 0.069 LSB at fast (schematic; that sweep script is not
committed).

Trim
~~~~

The search in ``trim/search.py`` takes a function that returns t6 and t58 for given words.
It sets TRIM_GAIN on t58 - t6 at offset 8, one bit at a time from the top, and then keeps
the better of the last word and its upper neighbour. It sets TRIM_OFFSET on t6 the same way
at that gain word. It stops with an error when a measured step is outside half to one and a
half times its nominal value (0.5 LSB on t6, 0.41 LSB on t58 - t6), when the best word
still leaves more than half a step (the error is beyond the trim range), or when a
measurement has no t6 or t58.

To trim, run ``make trim``. It runs the trim bench through
``signoff sim signoff/trafold.toml trim --corner tt``, then runs the nominal search again
with ``--write --words-only`` on that run's header, netlist and ngspice start-up file, which
writes ``trim/words.spice``. In sign-off the bench writes nothing into the tree. Each
measurement is one .dc sweep of ladder, level shifters, bias and core from 9 LSB below the
expected t6 to 9 LSB above the expected t58, in 2 mV steps.

The bench then shifts VREFP and VREFN by 2 LSB, both the same way for offset and apart for
gain, and checks that the search finds the words that the shift calls for. The expected
words come from the nominal result, the measured steps and the measured move of t6 a gain
step. The results below are from ``trim`` at tt (schematic), 35 sweeps in 4.9 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Case
     - VREFP, VREFN (V)
     - Words expected
     - Words found
     - Residues, offset and gain (LSB)
   * - nominal
     - 1.6127, 0.3857
     - 8, 8 (words_differ = 0)
     - 8, 8
     - 0.008, 0.008
   * - offset up
     - 1.6283, 0.4013
     - 4, 8
     - 4, 8
     - 0.159, 0.065
   * - offset down
     - 1.5971, 0.3701
     - 12, 8
     - 12, 8
     - -0.150, -0.053
   * - gain up
     - 1.6283, 0.3701
     - 4, 5
     - 4, 5
     - -0.025, 0.161
   * - gain down
     - 1.5971, 0.4013
     - 12, 11
     - 12, 11
     - 0.039, -0.155

Trim leg nodes shorted to the trim bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first draft named the gain leg nodes gain0 to gain3. ngspice does not tell case apart,
so they were the ports GAIN0 to GAIN3, and the legs hung on their own gate lines (tap 0 at
2.77 V in the first reference fit). The nodes are now leg0 to leg3.

Top switches near 1.6 V
~~~~~~~~~~~~~~~~~~~~~~~

A 1 mm hv NMOS with its source at 1.6 V goes from 3.5 ohm at tt to 10 ohm at slow, because
the gate overdrive falls with VDDA and the body effect. Kept near VREFP, the top offset
switches alone would have needed about 29 mm for bit 0. An hv PMOS with its well on its
upper node and its gate at VSS keeps Vsg at the tap level at every supply and goes from
9.1 to 11.9 ohm (one device, .dc, schematic), a third of the drift, so the top switches are
p-channel.

Bottom switches drifting at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 4 mm bottom offset and 6 mm gain switches for bit 0, the all-word sweep found
0.294 LSB of drift at slow (offset 0, gain 15) and 0.201 LSB for words 4 to 12. Widening
them to 7.2 and 10 mm brought this to 0.179 and 0.117 LSB.

Tap kickback
~~~~~~~~~~~~

With 40 um caps on every tap (about 2.3 pF) a full-scale step moved T52 by 1.28 LSB at tt.
The pairs inject charge into every tap at once, and the string spreads it into one slow
bow-shaped mode that decays over tens of ns, so caps graded by each tap's Thevenin
resistance left T84 at 0.34 LSB. Even caps of 105 um met the budget at tt (0.216 LSB) but
not at fast (0.259 LSB), so the middle caps are 110 um. The comparators on T12, T32 and T52
are not in this bench.

Operating point dominates the trim sweeps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first trim bench swept t6 and t58 in two .dc windows, each with its own operating point,
and one measurement took about 9 s, of which about 3 s went to each operating point. One
sweep across both windows takes about 6 to 8 s on a shared machine, so the bench uses one.

Second cut
==========

Sweeps that stopped short of convergence
----------------------------------------

With the sign-off options (reltol=1e-3) a .dc sweep of the front end stops iterating once
each node is within about 1 mV, which is 0.13 LSB of transition level. Two sweeps of the
same circuit at tt, one with ngspice's default solver and one with KLU, gave offset errors
of -0.031 and +0.095 LSB and largest INL of 0.060 and 0.173 LSB. With reltol=1e-5 both
solvers agree on +0.095 and 0.173 LSB (schematic, early second-cut core, words at
mid-code, runs outside the repository). Every .dc sweep of the command benches now sets
reltol=1e-5 and KLU, which takes 36 s against 34 s before. The first cut's linearity
figures came from sweeps at reltol=1e-3, so they carry this error.
