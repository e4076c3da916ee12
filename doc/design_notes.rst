Design notes
============

Each entry is a failure met while the converter was built, with its cause and its fix, or
the reason it stays open. The first cut's entries come first, then the second cut's, block
by block. Figures name the run that made them and say whether they come from the schematic
or the extracted layout.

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


Second-cut core
---------------

The second-cut core has four folders of nine hv PMOS pairs at the taps 4j + 16i, with the
wells at VDDA and the drains cross-coupled onto eight summing nodes. A common-gate hv PMOS
cascode carries the whole current of each summing node into its ring folder node, where an
rppd load and an hv NMOS common-mode sink set the common mode. The closed ring of 32 equal
rppd segments interpolates between the folder nodes. ``trafold_bias`` copies the 20 uA
reference into VBP and VBPC for every tail unit, into an rppd for VBCAS, and into an NMOS
diode for VBN. There is no loop.

.. list-table:: Sizes
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - pair device (xin, xtap)
     - w=960u l=0.5u ng=48, drawn as 24 groups of two fingers
     - W/L 1920 keeps 50 uA in weak inversion, so the folder slope S (gm/ID) is high
   * - tail
     - 5 units w=40u l=2u under 5 cascode units w=40u l=1u, 100 uA
     - the unit that the preamplifiers also use on VBP and VBPC
   * - output cascode
     - w=240u l=0.4u, well on its source
     - carries about 450 uA, summing node about 0.5 ns
   * - sink
     - w=144u l=20u, 180 uA (nine units of the 16/20 reference)
     - 2880 um2 at a high overdrive for matching, below the smallest transient node current
   * - load
     - rppd w=6u l=81u
     - 270 uA sets the ring common mode to 0.95 V at tt
   * - ring segment
     - rppd w=2u l=36.7u
     - 4.8 kohm against the 3.5 kohm load, kept from the first sizing
   * - VBCAS
     - one cascoded unit into rppd w=2u l=240u
     - the summing node tracks the ring common mode plus one Vsg

The bias cell and the core draw 3.69 mA from VDDA at tt (12.2 mW, operating point of
``core_step.sp``, schematic), 3.60 mA of it in the 36 tails. The bias cell alone draws
90.7 uA with IBIAS (0.30 mW), and every tail unit copies 20.0 uA (``bias_op.sp``, tt,
schematic).

Bias lines for the preamplifiers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A preamplifier tail unit must be the same devices as the core's: sg13_hv_pmos w=40u l=2u on
VBP under a cascode w=40u l=1u on VBPC, 20 uA each. With these devices the unit source keeps
about 125 mV and the cascode about 125 mV above saturation at slow_cold with the common
source at 1.4094 V plus one Vsg. A unit of another size on VBP does not carry 20 uA.

Length mismatch of the pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sizing (one instance of w=320u l=0.4u a device) gave 0.67 to 1.45 LSB RMS in
three samples (``mismatch``, tt, schematic), nearly all from the folders. With the mismatch
switched off in every other device class, the pairs alone gave 0.75 LSB in sample 1. The
kit draws a length deviation of 3 nm for each instance whatever its width, and at
L = 0.4 um that one draw moves Vgs by 1.39 mV at 50 uA (0.82 mV at 0.5 um, 0.30 mV at
1 um). The folder's net slope is only S = 0.4 to 0.6 of one pair's, so a pair offset moves
its crossing by about 1/S times as much. The pairs are now drawn as 24 groups of two
fingers at L = 0.5 um, which cuts the length share by about five, and W/L 1920 raises S. In
the
same run the tails alone gave 0.10 LSB (units of 40/2 um carry about 0.2 % each, not the
0.06 % of the budget) and the sinks with the cascodes 0.13 LSB. The sinks were then made
longer and narrower (high overdrive), and their current cut from 260 to 180 uA.

Step figures
~~~~~~~~~~~~

``benches/blocks/core_step.sp`` steps the input from 0.80 to 1.30 V and back through 50 ohm
with 200 ps edges, with ideal taps, the bias cell fed by 20 uA and 52 fF on each ring node.
Each row below is one attempt (schematic, tt and slow). Settling is the time after the
input's 50 % point until all 16 folding signals stay within 0.5 LSB, input-referred.

.. list-table:: Attempts (``core_step.sp``, schematic)
   :header-rows: 1

   * - Attempt
     - G tt / slow
     - Ring tau tt / slow (ns)
     - Slew tt / slow (ns)
     - Settling tt / slow (ns)
     - Folder mismatch (LSB RMS)
     - What it taught
   * - 1: pairs w=320u l=0.4u, one instance each; sinks w=260u l=10u at 260 uA; loads l=115u
     - 1.64 / 0.70
     - 2.01 / 2.35
     - 1.00 / 1.06
     - 6.80 / 9.25
     - 0.64 to 1.46 (three samples)
     - fast enough to come near the row, but the length draws put the mismatch five times
       over its budget
   * - 2: pairs 480/0.6 um in 12 groups; sinks w=104u l=26u at 260 uA
     - 1.52 / 0.55
     - 3.16 / 4.42
     - 1.97 / 2.10
     - 11.13 / 16.91
     - 0.27, 0.14
     - a longer L at the same W/L costs gm/ID and S, and slows the slew and the ring
   * - 3: pairs 960/0.5 um in 24 groups; sinks as in 2
     - 2.94 / 1.51
     - 3.28 / 4.06
     - 3.19 / 3.39
     - 13.04 / 16.93
     - 0.18, 0.06
     - W/L 1920 doubles the gain for the same settling at slow, so gain can be traded
       for a smaller load
   * - 4 (kept): pairs as in 3; sinks w=144u l=20u at 180 uA; loads l=81u
     - 2.22 / 1.20
     - 1.80 / 1.85
     - 3.20 / 3.39
     - 10.16 / 11.53
     - see below
     - the smaller load buys back part of the time constant

The folder mismatch column comes from the ``mismatch`` bench's core sweep with seeds 1 and
2 (tt, schematic), except in attempt 1, which is the whole bench. A fifth candidate, pairs
640/0.8 um in 8 groups with 300 uA sinks, gave 0.27 and 0.23 LSB and left its sinks only
27 mV above saturation at fast, so it was dropped without a step run. The smallest
output-cascode current after a step was 384 uA and the smallest sink current 259 uA in
attempt 1 (tt), so a 180 uA sink never starves its node.

The kept core settles in 10.16 ns at tt, 11.53 ns at slow and 10.39 ns at slow_cold
(``core_step.sp``, schematic), against the 6 ns of the settling row. About 3.4 ns of it is
the slew of the crossing pairs' common sources, which each carry 1.92 mm of pair width, and
the rest is the tail of the ring at about 1.8 ns. The row stays open. A faster core needs
narrower or shorter pairs, and both undo the mismatch figures above.

Static figures
~~~~~~~~~~~~~~

.. list-table:: ``linearity``, words at mid-code, schematic
   :header-rows: 1

   * - Corner
     - DNL (LSB)
     - INL (LSB)
     - Offset (LSB)
     - Gain error (LSB)
     - Folding gain, mean (min)
     - Ring common mode (V)
   * - tt
     - 0.040
     - 0.052
     - -0.032
     - 0.083
     - 2.22 (2.13)
     - 0.945
   * - slow
     - 0.050
     - 0.178
     - 0.104
     - -0.071
     - 1.19 (1.14)
     - 1.057
   * - slow_cold
     - 0.040
     - 0.045
     - -0.045
     - 0.083
     - 2.77 (2.65)
     - 1.035
   * - fast
     - 0.040
     - 0.065
     - -0.061
     - 0.126
     - 2.52 (2.43)
     - 0.847

No code is missing at any corner, and offset and gain move from their tt values by at most
0.14 LSB and 0.16 LSB (both at slow). The trim words were still 8 and 8 for these runs.

With the input at 1.4094 V at slow_cold, the tail unit sources and their cascodes stay
125 mV above saturation, the output cascodes 300 mV and the sinks 460 mV; at 0.69 V the
pairs keep at least 155 mV between source and drain. At fast, where the ring common mode is
lowest (0.85 V), the sinks keep 300 mV (``core_dc.sp``, schematic).

Mismatch
~~~~~~~~

Ten samples of ``mismatch`` (tt, schematic, words 8 and 8) gave 0.103 to 0.227 LSB RMS,
two of them above the 0.2 LSB row (samples 1 and 6). The folder part was 0.059 to
0.193 LSB and the comparators, still the first cut's, 1.21 to 2.18 mV RMS. The shares of the
device classes were not measured again on the kept core (in the first sizing the tails alone
gave 0.10 LSB). Five samples of another draw (``--seed 1``) gave 0.126 to 0.193 LSB.
The tail share is set by the 40/2 um unit that the bias lines are built on,
and the pair share can only fall at the price of a slower slew. The row stays open.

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
sweep across both windows took about 6 to 8 s on a shared machine, so the bench used one.

With the kept core every ngspice run spends about 20 s expanding the kit's device
subcircuits before its first point (``rusage``, tt, a front-end .dc, run outside the
repository), which a run a measurement paid each time. The bench now keeps one ngspice
process in pipe mode for the whole search and alters the trim sources and references
between sweeps, and it sweeps two windows of 6 LSB at 4 mV around t6 and t58. A 4 mV step
moves no transition of the linearity sweep by more than 0.001 LSB against 0.5 mV (tt,
schematic, runs outside the repository).


Second-cut comparator
---------------------

The preamplifier has one tail unit (40/2 um at 20 uA, with its 40/1 um cascode unit) for
each side of a 40/0.5 um hv PMOS input pair, and a 1 kohm rppd joins the two sources. Each
input device sits in its own n-well on its source. Drain cascodes keep the pair's Miller
charge off the ring, and their gates sit on a 6 kohm resistor that carries the whole 40 uA
below two 20 kohm loads. Two lv PMOS devices across the outputs hold a fully switched
preamplifier near 0.5 V differential, and a 20 fF MIM capacitor loads each output. The latch
is the first cut's StrongARM and set-reset latch, with its stack nodes equalized instead of
pulled to VDDD. Once the latch has decided, a transmission gate driven from the buffered
latch nodes shorts the preamplifier outputs, and it opens again at the next reset.

You can read the figures below from the ``comparator`` testbench (``signoff sim
signoff/trafold.toml comparator --corner CORNER``, schematic, with ``trafold_bias`` at
20 uA). The gain is the preamplifier output over its input at the end of a low phase with
1 mV in, and the decision time runs from the latch clock to Q for 1 mV in.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Output common mode
     - latch_gate_peak
     - Wrong decisions
     - Decision time, 1 mV
   * - tt
     - 4.37
     - 0.646 V
     - 1.050 V
     - 0
     - 0.37 to 0.41 ns
   * - slow
     - 4.08
     - 0.727 V
     - 1.097 V
     - 0
     - 0.57 to 0.65 ns
   * - slow_cold
     - 4.81
     - 0.708 V
     - 1.096 V
     - 0
     - 0.64 to 0.71 ns
   * - fast
     - 4.15
     - 0.577 V
     - 0.980 V
     - 0
     - 0.29 to 0.33 ns

The crossing of fast devices, 110 C and the low supplies (ff, 2.97 V and 1.08 V, res and
cap bcs) was run once in the same testbench outside sign-off. It gave no wrong decision,
a peak of 0.959 V and a common mode of 0.591 V, but a gain of only 3.48.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Input capacitance per input, antiphase drive at 10 MHz
     - 69 fF at tt, 66 to 72 fF over the corners
     - AC analysis of the comparator with ``trafold_bias``, schematic
   * - Input-referred offset sigma
     - 2.37 mV (mean -0.04 mV), 32 samples
     - ``comparator_offset`` seeds 1 to 8 and two 12-comparator runs, tt with mismatch, schematic
   * - Offset of the 16 fine comparators, rms a sample
     - 2.11 to 2.73 mV
     - ``mismatch``, tt, 3 samples, schematic
   * - Analog current
     - 40 uA (0.132 mW)
     - both tail units
   * - Digital current at 100 MHz
     - about 17.5 uA (0.021 mW)
     - ``comparator``, tt, VDDD current over 19 comparators, clock driver share included

``benches/blocks/comparator_offset.sp`` searches the offset of one comparator over 12 clock
cycles. A bench integrator steps the differential input against each decision by 4 mV,
2 mV and so on, so the search covers 8 mV either way and its last step is 2 uV. It prints
``offset_mv`` only when the result stays inside the search range. One run takes about
8 CPU-seconds.

The testbench drives each input through 1.5 kohm. With a source like a ring node (4 kohm and
80 fF) instead, the kickback seen at the inputs between 12 and 17 ns is 0.17 mV differential
and 3.8 mV common mode at tt, against 0.19 mV and 20.9 mV for the first cut in the same deck
(schematic, run outside sign-off). In that deck both comparators miss the 1 mV decision that
follows the 0.69 V cycle, because the source itself is still 8 % short of the final input at
the clock edge and the preamplifier pole (129 to 177 MHz over the corners) adds its own lag.
A ring node never steps by 200 mV in 0.1 ns, so this case is kept as a note and not as a row.

Latch gate overstress from the reset kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the falling clock edge the first cut pulls the stack nodes to VDDD, and the source of each
latch input device rises with them to about 0.8 V. The whole gate capacitance of the input
device carries that step onto the preamplifier output, whose impedance is 13 to 30 kohm,
as a common-mode spike of 0.3 to 0.45 V. With 30 kohm loads and a degenerated pair the peak
reached 1.34 V at tt (``comparator`` testbench with two load comparators and a lumped clock
load, schematic). Three changes act on the cause. The output common mode is lower (0.58 to
0.73 V). The stack nodes are equalized, so they rise only to about VDDD minus a threshold
through the regeneration devices. The preamplifier outputs are shorted from the decision
until the reset, so the remaining kick lands on balanced outputs instead of on a switched
output. Note that removing the stack reset alone brought back a wrong decision in the first
cut. The equalizer clears the same memory.

Clocked switches between the input devices and the stack nodes keep the input channels at
ground and cut the peak to 0.98 V at tt, but they were not kept. The switches then set the
evaluation current while the input devices sit in triode, and the latch offset referred to
the preamplifier input reached about 5 mV rms with 4 um switches and 1.3 mV with 32 um
switches (12 samples, lv mismatch only, tt, same reduced testbench). Switches of 32 um would
have tripled the clock load.

Memory of a full-scale input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After a cycle with VIN at 0.69 V against its tap, the preamplifier output relaxed from about
0.5 V differential with a time constant near 1.5 ns. At the next rising edge it still held
+17 mV against the -4.4 mV that the 1 mV input called for, and the comparator repeated the
large decision (1 wrong decision at tt, reduced testbench). Shorting the outputs after each
decision removes the memory, and the preamplifier only has to develop 1 mV times its gain
during the 5 ns low phase.

Kickback reversed small decisions at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 30 kohm loads and no capacitance on the outputs, the latch input device that conducts
more enters triode first, and its gate-to-drain capacitance pulls its own gate down. At fast
the 4 mV preamplifier signal reversed within 200 ps of the rising edge, which gave 2 wrong
decisions (reduced testbench, fast). The loads were lowered to 20 kohm over a 6 kohm shared
resistor, which keeps the common mode, and each output got 20 fF. No reversal was seen at
any corner after that.

Input capacitance against offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The target of 25 to 50 fF per input with 1.2 to 1.6 mV of offset sigma cannot be met with
the hv PMOS pair. Measured with antiphase drive, the first cut's input was 189 fF, not the
94 fF in its comments, because the hv PMOS gate presents about 3.3 fF per um2 with its
overlaps. At 50 fF the pair gets about 15 um2, whose threshold mismatch alone is 1.6 mV. The
kit also draws each device's length with a 3 nm sigma that does not shrink with area, about
0.6 % of current at L = 0.5 um. The kept pair (20 um2, 69 fF) gives 2.37 mV in all, of which
the lv latch is about 1.2 mV (12 samples, lv mismatch only, tt). Over a folding gain of 2
that is 0.15 LSB against the 0.08 LSB budget line. A longer pair (40/0.7 um, 91 fF) cut the
hv share by about a quarter, so meeting 1.6 mV would take about four times the gate area
and more than 200 fF. The product of offset and input capacitance is 0.16 mV pF, against
0.36 mV pF for the first cut (1.9 mV at 189 fF).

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

Pair groups that tripled every run
----------------------------------

The core first kept each pair device as 24 separate instances in the schematic, so that
the kit drew 24 length deviations a device, as the layout's 24 groups of two fingers would
have. That made 1728 pair instances, and every bench that holds the core slowed down by
about three (100 ns of the ramp: 199 s against 64 s with one instance a device, tt,
schematic, runs outside the repository), which put one ramp near an hour. The schematic
now has one device a side (w=960u ng=48), and the mismatch bench alone splits every core
device into the instances that the layout draws before it simulates a sample (24 groups a
pair device, five units a tail, one a sink finger). The nominal circuit is the same, and
only the mismatch bench pays for the split.

Settling of the whole converter
-------------------------------

The settling bench runs the whole converter with the extracted core, the real ladder and
the comparators under their clock. In the clean-clone CI run the slowest folding signal
settles 13.8 ns after the rising step and 15.7 ns after the falling one at slow, and 10.1
and 13.1 ns at slow_cold (``settling``, extracted core), against 9.9 and 11.5 ns at slow
for the core alone on bench taps (``core_step``, schematic). An earlier run on the same
core, before the coarse delay copy was matched to the new ring and the pairs became one
device each, gave 21.7 ns after the rising step at slow (run outside CI). The extra time
over the core alone most likely comes from the taps, which the pairs' gate charge kicks by
up to 0.3 LSB (``ladder_dc``) and which recover through the ladder and its 18 pF tap
capacitors; this has not been checked by a separate run. The row stays open.

Settled level of the settling bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling bench judged each folding signal against the mean of the last 10 ns of its
50 ns window (design review, finding 18). It now takes the settled level from its own
``.dc`` at the step's end level. The two were expected to agree within 0.05 LSB, and they
do not. At slow the old final value lies up to 0.188 LSB from the ``.dc`` level after the
rising step (signal 14) and at most 0.034 LSB after the falling step, and at slow_cold the
largest gap is 0.179 LSB (``signoff sim signoff/trafold.toml settling --corner slow`` and
``--corner slow_cold``, working tree at 4f070c3 plus the bench's changes, extracted core,
other blocks schematic). A time-weighted mean moves the old value by under 0.0003 LSB.

A copy of the deck that held each level for 300 ns, once with the clock running and once
with it held low, gives the same late levels within 0.001 LSB, so comparator kickback does
not move the settled level. Both approach the ``.dc`` level: signal 14 is 0.188 LSB off at
45 ns, 0.112 at 95 ns, 0.050 at 195 ns and 0.026 at 285 ns after the rising step. The tail
is a bow-shaped mode of the ladder. The step leaves the middle taps high (T32 +1.78 mV at
10 ns, +1.42 mV at 45 ns) and the ends less so (T100 +0.44 mV, TM40 +0.25 mV), and the bow
decays with a time constant of about 130 ns, set by the 18 pF on each tap against the
string. The trim switch gates move by only 0.2 mV and settle within about 20 ns. How the
pairs' gate charge reaches the ladder was not worked out. The tail is larger and slower
than the design review estimated, so it stays listed (``ladder_recovery``).

With the ``.dc`` level, settling reads 15.74 ns at slow and 13.26 ns at slow_cold, against
15.69 and 13.11 ns by the old rule on the same runs. The worst signal at slow is still
signal 10 after the falling step.

The bench also prints figures for the next cut, which no row judges. At slow the mean of
the 32 ring nodes swings 232 mV from its ``.dc`` level after the rising step and 205 mV
after the falling one. Fitted from half to a tenth of the peak, it recovers with 2.98 and
3.28 ns. The rising tail is one exponential (fits from 0.7 to 0.3 of the peak down to 0.2
to 0.05 all give 3.0 to 3.1 ns), and the falling tail is not (3.3 to 4.0 ns). After the
rising step the common sources slew at about 9 ns/V, and the longest takes 3.58 ns for the
364 mV of the pairs above the range. After the falling step they follow VIN down, and the
slowest (``xfold1_t20_cs``, 117 mV, 4.44 ns) measures VIN settling through its input pole
into a band of 12 mV, not slew. At slow_cold the same figures are 252 and 228 mV, 2.84 and
2.58 ns, and 3.35 and 4.37 ns.

Larger comparator pair against the mismatch row
-----------------------------------------------

The comparators' share of the untrimmed transition error is about 0.14 LSB a sample
(2.4 mV over a folding gain of 2.2), the largest term of the mismatch row. A preamplifier
pair of 80/1 um instead of 40/0.5 um (four times the area, about 280 fF an input) lowered
the offset to 1.84 mV sigma over eight samples (``comparator_offset``, tt, schematic) but
made one wrong decision at tt, the 1 mV decision right after the 0.69 V input
(``comparator``, tt, schematic), because the larger input recovers too slowly through the
bench's 1.5 kohm source. It was not kept, and the mismatch row stays open.

Corner crossings
----------------

The sign-off corners move process, supplies and temperature together. The crossings below
set them against each other inside the ranges of the specification (VDDA 3.3 V and VDDD
1.2 V, each within 10 %, and 0 to 110 C), and pair transistors of one corner with passives
of the other. They are corners of ``benches/crossings.toml``, which includes the sign-off
configuration and only adds corner names. It sits outside ``signoff/``, so CI never runs it.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - res, cap, hbt
     - VDDA
     - VDDD
     - Temperature
   * - slow_cold (sign-off corner)
     - ss
     - wcs
     - 2.97 V
     - 1.08 V
     - 0 C
   * - fast_hot_low
     - ff
     - bcs
     - 2.97 V
     - 1.08 V
     - 110 C
   * - fast_cold_low
     - ff
     - bcs
     - 2.97 V
     - 1.08 V
     - 0 C
   * - slow_high
     - ss
     - wcs
     - 3.63 V
     - 1.32 V
     - 110 C
   * - slow_mos_fast_passives
     - ss
     - bcs
     - 2.97 V
     - 1.08 V
     - 110 C
   * - fast_mos_slow_passives
     - ff
     - wcs
     - 3.63 V
     - 1.32 V
     - 0 C

``make crossings`` runs the shortest bench of each block at all six, two simulations at a
time with one ngspice thread each, and leaves every run under ``build/crossings/BENCH``. You
can run a subset with ``make crossings CROSSING_BENCHES="comparator linearity"``. The core's
step and dc decks probe nets inside the pair cells, which the flat extraction does not keep,
so the target runs them on the schematic. ``linearity`` and ``ladder_dc`` simulate the
extracted core (``make layout``) with the other blocks as schematics. The figures below come
from the core on main after the pairs became one device each, with trim words 8 and 8. The
level shifter and comparator runs came before that core was merged, and nothing they
simulate has changed since, except the diode of VBN in ``trafold_bias``, which neither
bench loads.

Level shifter
~~~~~~~~~~~~~

Both outputs reach the rails at every crossing (at VDDA, and within 1 uV of VSS),
and the idle current stays below 1.4 nA from VDDA and 15 nA from VDDD, both largest at
fast_hot_low. The trim words are static, so the delays into the largest switch gates carry
no budget.

.. list-table:: ``level_shifter``, schematic, delays in ns
   :header-rows: 1

   * - Corner
     - OUT rise
     - OUTB fall
     - OUT fall
     - OUTB rise
   * - tt
     - 11.8
     - 26.4
     - 19.2
     - 24.9
   * - slow_cold
     - 13.2
     - 28.5
     - 21.7
     - 30.2
   * - fast_hot_low
     - 13.0
     - 28.8
     - 21.8
     - 29.5
   * - fast_cold_low
     - 10.3
     - 23.2
     - 17.9
     - 23.6
   * - slow_high
     - 16.0
     - 32.9
     - 22.6
     - 31.5
   * - slow_mos_fast_passives
     - 16.3
     - 34.5
     - 25.8
     - 37.0
   * - fast_mos_slow_passives
     - 9.6
     - 23.1
     - 16.2
     - 19.0

Bias
~~~~

``bias_op`` holds the unit drains at 2.2 V and the sink at 0.95 V. Every unit carries
20.0 uA and every sink 180 to 181 uA, and each device stays at least 124 mV above
saturation, so the 100 mV headroom of the plan holds at every crossing.

.. list-table:: ``bias_op``, schematic, margins above saturation in mV
   :header-rows: 1

   * - Corner
     - Tail unit source
     - Tail unit cascode
     - Sink
   * - slow_cold
     - 125
     - 286
     - 434
   * - fast_hot_low
     - 142
     - 184
     - 357
   * - fast_cold_low
     - 124
     - 294
     - 455
   * - slow_high
     - 149
     - 829
     - 332
   * - slow_mos_fast_passives
     - 144
     - 174
     - 332
   * - fast_mos_slow_passives
     - 129
     - 950
     - 455

``core_dc`` reads the same margins inside the core, with VIN at 0.6906, 0.80, 1.32 and
1.4094 V. Its first runs at the crossings stopped because it probed the pair devices by
the names of the split pair cell (``xin1``); with the probes on ``xin`` and ``xtap`` it gives
the least margins below (``signoff sim benches/crossings.toml core_dc --schematic``,
schematic, V). The tail cascode at slow devices with fast passives keeps exactly the
plan's 100 mV, and every other margin is larger.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail source
     - Tail cascode
     - Output cascode
     - Sink
     - Pair source to drain
   * - slow_cold
     - 0.125
     - 0.125
     - 0.296
     - 0.464
     - 0.155
   * - fast_hot_low
     - 0.142
     - 0.208
     - 0.126
     - 0.251
     - 0.301
   * - fast_cold_low
     - 0.124
     - 0.234
     - 0.229
     - 0.304
     - 0.305
   * - slow_high
     - 0.149
     - 0.578
     - 0.193
     - 0.413
     - 0.308
   * - slow_mos_fast_passives
     - 0.143
     - 0.100
     - 0.263
     - 0.229
     - 0.275
   * - fast_mos_slow_passives
     - 0.129
     - 0.728
     - 0.153
     - 0.478
     - 0.329

Comparator
~~~~~~~~~~

Every crossing meets both rows of the ``comparator`` bench: no wrong decision, and a
latch_gate_peak of 1.138 V at most (fast_mos_slow_passives) against 1.32 V. The
preamplifier common mode stays inside 0.55 to 0.8 V, and the decision for 1 mV takes
0.71 ns at most against the 1.5 ns budget. The gain falls below the plan's 4 to 6 at the two
crossings that join bcs passives with 110 C and 2.97 V (3.48 and 3.43). With bcs passives
at 0 C, or wcs passives at 110 C, it stays at 4.19.

.. list-table:: ``comparator``, schematic
   :header-rows: 1

   * - Corner
     - Gain
     - Common mode
     - latch_gate_peak
     - Wrong decisions
     - Decision, 1 mV
     - Kickback, differential
   * - slow_cold
     - 4.81
     - 0.708 V
     - 1.096 V
     - 0
     - 0.64 to 0.71 ns
     - 0.18 mV
   * - fast_hot_low
     - 3.48
     - 0.591 V
     - 0.959 V
     - 0
     - 0.37 to 0.42 ns
     - 0.34 mV
   * - fast_cold_low
     - 4.19
     - 0.577 V
     - 0.971 V
     - 0
     - 0.38 to 0.43 ns
     - 0.30 mV
   * - slow_high
     - 4.19
     - 0.726 V
     - 1.124 V
     - 0
     - 0.37 to 0.41 ns
     - 0.47 mV
   * - slow_mos_fast_passives
     - 3.43
     - 0.589 V
     - 0.947 V
     - 0
     - 0.64 to 0.71 ns
     - 0.23 mV
   * - fast_mos_slow_passives
     - 5.05
     - 0.712 V
     - 1.138 V
     - 0
     - 0.23 to 0.26 ns
     - 0.56 mV

Ladder
~~~~~~

The trim steps stay even at every crossing, and with the words frozen the taps at 0, 32 and
64 move from their tt levels by 0.090 LSB at most (slow_mos_fast_passives), inside the
0.2 LSB of the plan. The kickback of the merged core is another matter. A full-scale step
moves a folder tap by 0.250 to 0.319 LSB, over the 0.25 LSB budget at every crossing, and
the worst tap is T52 at each of them (T56 under the sine, which stays below the budget at
0.223 LSB at most). The core before the merge, with 320/0.4 um pairs, gave 0.101 to
0.131 LSB for the step at the same corners, so the rise comes with the kept core. Note that
the coarse comparator on T52 is not in this bench.

.. list-table:: ``ladder_dc``, extracted core, words 8 and 8, in LSB unless noted
   :header-rows: 1

   * - Corner
     - Ladder current (mA)
     - Offset steps
     - Gain steps
     - Tap drift from tt
     - Full-scale step
     - 20 MHz sine
   * - slow_cold
     - 0.73
     - 0.442 to 0.465
     - 0.449 to 0.560
     - 0.013
     - 0.254
     - 0.188
   * - fast_hot_low
     - 0.86
     - 0.438 to 0.457
     - 0.446 to 0.555
     - 0.074
     - 0.302
     - 0.210
   * - fast_cold_low
     - 0.86
     - 0.449 to 0.468
     - 0.449 to 0.560
     - 0.038
     - 0.319
     - 0.223
   * - slow_high
     - 0.73
     - 0.433 to 0.459
     - 0.447 to 0.557
     - 0.055
     - 0.250
     - 0.183
   * - slow_mos_fast_passives
     - 0.86
     - 0.421 to 0.447
     - 0.444 to 0.552
     - 0.090
     - 0.286
     - 0.199
   * - fast_mos_slow_passives
     - 0.73
     - 0.457 to 0.475
     - 0.451 to 0.562
     - 0.067
     - 0.278
     - 0.205

Core
~~~~

The core keeps its operating point at every crossing. The smallest output-cascode current
after a step is 381 uA and the smallest sink current 180 uA, so no node starves. Its dynamics
stay where the kept core has them at tt and slow, well outside the settling row, at every
crossing.

.. list-table:: ``core_step``, schematic
   :header-rows: 1

   * - Corner
     - Folding gain, mean (min)
     - Slew (ns)
     - Ring time constant (ns)
     - Settling up / down (ns)
     - settle_ns
   * - slow_cold
     - 2.77 (2.65)
     - 3.27
     - 1.86
     - 10.08 / 10.56
     - 10.56
   * - fast_hot_low
     - 1.10 (1.05)
     - 3.37
     - 1.99
     - 8.61 / 11.06
     - 11.06
   * - fast_cold_low
     - 2.44 (2.34)
     - 3.27
     - 2.85
     - 10.56 / 10.48
     - 10.56
   * - slow_high
     - 1.28 (1.23)
     - 3.25
     - 1.89
     - 9.23 / 11.12
     - 11.12
   * - slow_mos_fast_passives
     - 0.98 (0.93)
     - 3.40
     - 1.71
     - 9.22 / 10.85
     - 10.85
   * - fast_mos_slow_passives
     - 3.07 (2.96)
     - 3.14
     - 2.51
     - 10.66 / 10.67
     - 10.67

Every static row holds at every crossing with the words frozen, and each figure also meets
the plan's targets after trim (DNL 0.25, INL 0.4, offset and gain 0.3 LSB). The ring common
mode stays inside 0.8 to 1.1 V.

.. list-table:: ``linearity``, extracted core, words 8 and 8, errors in LSB
   :header-rows: 1

   * - Corner
     - Missing codes
     - DNL
     - INL
     - Offset
     - Gain error
     - Folding gain, mean (min)
     - Ring common mode
   * - slow_cold
     - 0
     - 0.040
     - 0.044
     - -0.044
     - 0.083
     - 2.77 (2.65)
     - 1.038 V
   * - fast_hot_low
     - 0
     - 0.047
     - 0.149
     - 0.073
     - -0.011
     - 1.10 (1.05)
     - 0.868 V
   * - fast_cold_low
     - 0
     - 0.040
     - 0.086
     - -0.017
     - 0.103
     - 2.45 (2.35)
     - 0.850 V
   * - slow_high
     - 0
     - 0.047
     - 0.092
     - -0.001
     - -0.012
     - 1.28 (1.23)
     - 1.059 V
   * - slow_mos_fast_passives
     - 0
     - 0.051
     - 0.145
     - 0.072
     - -0.110
     - 0.98 (0.93)
     - 0.868 V
   * - fast_mos_slow_passives
     - 0
     - 0.041
     - 0.110
     - -0.046
     - 0.157
     - 3.08 (2.97)
     - 1.038 V

The folding gain follows temperature first and the passives second. It lies between 2.45
and 3.08 at 0 C and between 0.98 and 1.28 at 110 C, and at either temperature the wcs
passives give the higher gain. The lowest is 0.93 at the worst crossing of
slow_mos_fast_passives. The comparator offset enters a transition divided by this gain, so
with the 2.37 mV sigma measured at tt its share there would be about 0.31 LSB RMS, against
the 0.08 LSB budget line at typical. The ``transition_sigma`` row samples mismatch at tt
only, so this is no row miss, but a mismatch run at slow_mos_fast_passives is the check to
make before the corners are closed.

Misses at the crossings
~~~~~~~~~~~~~~~~~~~~~~~

The rows that the ``comparator`` and ``linearity`` benches feed hold at every crossing.
The table lists what misses a budget of the plan, or could not be measured.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Against
   * - ``core_step``, every crossing (schematic)
     - settle_ns 10.56 to 11.12 ns, worst at slow_high
     - 6 ns of the settling row, which the plan expects to stay out of reach; no crossing is
       slower than slow (11.53 ns)
   * - ``core_step``, every crossing (schematic)
     - slew 3.14 to 3.40 ns, ring time constant 1.71 to 2.85 ns
     - 2 ns of slew and 0.84 ns of total time constant in the settling budget
   * - ``ladder_dc``, every crossing (extracted core)
     - full-scale step kickback 0.250 to 0.319 LSB, worst at fast_cold_low, always on T52
     - 0.25 LSB of tap movement in the plan's ladder entry
   * - ``comparator``, fast_hot_low and slow_mos_fast_passives (schematic)
     - preamplifier gain 3.48 and 3.43
     - gain 4 to 6 of the comparator in the plan's block table
   * - ``core_step`` and ``core_dc`` on the extracted core
     - no figure, the flat extraction has no ``xcore.xfold0_t64.cs`` and no pair devices by
       name
     - the same decks on the schematic

Drawn core
----------

``layout/trafold_core.py`` reads the sizes and nets of ``cells/trafold_core.spice`` and
draws the core with the kit's PCells, one instance at a time. Each pair device is drawn as
groups of two fingers, the two devices of a pair interleaved in ABBA order, and its five
tail units and five tail cascode units sit in rows centred under it, so a tail's units
share the pair's centroid. The two sinks of a folder (its two outputs) are interleaved
finger by finger in ABBA order under the folder's band, with a substrate tie beside every
finger. The ring is
four rows of eight segments with a dummy segment at each end of each row, both heads of a
dummy on VSS, and the closing segment (R31 to R0) is the last segment of the fourth row,
drawn like every other. Both outputs of a folder run as two equal metal4 lines over the
band to two output cascodes side by side. Every port is labelled on metal in the top cell.

Well ties between pairs only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing tied each band's n-well at the slot edges only. With 24 groups a pair
device the slots grew to 113 um, and 1584 places lay more than 20 um from a tie (LU.a,
``signoff run signoff/trafold_core.toml``). A tie now stands after every twelve groups of
the pair row, strapped up to a VDDA line of its own above the row, and one on either side
of each slot's tail units. DRC is clean after that change (``signoff run
signoff/trafold_core.toml --only drc``).

Substrate ties every second sink
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a substrate tie beside every second sink finger, the N+ active of each pair of sink
fingers between two ties reached up to 21.7 um from them, against the 20 um of rule LU.b:
1935 um2 in 48 pieces (design review, finding 33; ``layout/tie_distance.py`` on that GDS).
The kit's DRC deck passed it, because its latch-up check drops every N+ region that touches
a sized tie at all. A tie now stands beside every sink finger, and the layout script
refuses a layout with any part of its N+ active farther than 20 um from a tie, judged part
by part; the farthest part is now 11.37 um away (``make gds`` at 7040f1f). The core keeps its outline
(1367.54 x 492.90 um), since the sink rows fit within the width of their bands.

A narrow ring segment is refused by LVS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted layout fault draws ring segment 11 at half width, which doubles its
resistance. The plan was to aim it at the core-alone row ``interpolation``, but the
extraction's match compares the width of every rppd and refuses the layout first, so the
fault is aimed at ``lvs`` instead, and only the GDS is drawn again for it.

Simulation time of the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's extraction holds one device a finger, 1968 hv PMOS for the first core, and a
linearity run on it took 6 minutes 45 seconds against 31 s on the schematic (tt, runs
outside the repository). ``layout/merge_fingers.py`` therefore writes the extraction again
with the parallel fingers of each device merged into as many devices as the schematic has
there, and keeps every capacitor. The sign-off configurations simulate that netlist, which
they check against the schematic. A linearity run on it takes about 1.35 times as long as
on the schematic.

Wiring that the extraction could not show
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches simulate the capacitance-only extraction, so no row saw the resistance of a
drawn wire, and the drawn core passed every row while its wiring would break it in silicon.
Every bus is 0.4 um Metal2, every spine and folder-node track 0.3 um Metal3, and most
junctions have a single via cut. On the sign-off's extraction with resistance the core gives
DNL 0.615 and INL 1.108 LSB at tt and DNL 0.850 and INL 1.699 LSB at slow, with the ring
common mode above its 1.1 V ceiling, and several branches carry more than the kit's
current limits (design review, findings 30 to 38, whose figures come from that review and
were not rerun here). The fix is a redrawn distribution: top-metal straps fed from one star
through matched trunks, via stacks of several cuts, ring taps on metal that carries no DC,
judged on the extraction with resistance and on a current table from the layout script. It
is not done yet, and the rows ``core_wiring_resistance`` and ``core_current_limits`` of
``signoff/pending`` hold it open.


Encoder
-------

A bubble on the bit that picks the half
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first encoder counted the ones of the fine code and picked the half of the circle of
32 states by ``fine_q[0]`` alone, so one flipped comparator 0 moved the code by up to
15 LSB (``tests/encoder_tb.sv`` with every single bubble: 102 failed checks; the ``logic``
bench against the ideal model: 76 failures, every one a bubble on fine 0). Two counts a
quarter period apart, each read where it is steep, met the rule but made a decode about 14
gate levels deep, which missed setup by 0.38 ns at the slow corner after routing. Each fine
bit now takes the majority of itself and its two neighbours on the circle of the fine code
and its inverse, and the top of the run of ones is encoded as the position. A single bubble
moves the code by one LSB at most (2960 checks of ``make test``, and ``logic``), and the
synthesised area fell from 3854 to 3117 um2. Two bubbles can still move the code by up to
16 LSB, as they could before.

A bubble at the ends of the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``logic`` bench checked single bubbles only one LSB inside the window. Extended to every
input from -14 to 78 LSB in steps of 0.2 LSB, it failed 20 checks: a bubble on fine 1 or 2
just above -14 LSB read code 17, and a bubble on fine 14 or 15 just below 78 LSB read code
46. The outer windows of the encoder ended exactly at -14 and 78 LSB, so a fine position
moved one LSB outward by the bubble wrapped to the other end of its window. The outer
windows are now [-15, 17) and [47, 79). They still hold a coarse error of 5 LSB on their
inner side (the coarse threshold at 12 LSB plus 5 stays below 17, and 52 minus 5 stays
above 47), and the fine code is valid far beyond both ends. The bench then reads no
failure in 130,272 checks (``benches/logic.py`` against the ideal model, at ab41d8d and in
the ``make check`` at 6fc7270), and ``make test`` passes its 2960 bubble checks with the new
window edges. Without a bubble the encoder now decodes from -15 to 79 LSB.

The flow's report gives setup only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stock flow's final report prints only the worst setup slack, with two digits, over the
corners of the session. ``flow/corner_slack.tcl`` runs after the final report and writes
setup and hold slack of each corner to ``6_corner_slack.rpt``, which the flow script reads.
Detailed routing began with 63 violations and ended with none after four iterations.

Real-number model
-----------------

The model takes every parameter from three decks at the corner: the ladder, level shifters,
bias and core alone (``.dc`` for taps, folder fits and the transistor transitions), the whole
analog part with the clock held low (a transient of the 5 MHz full-scale sine for the delay
and dynamic shift of each of the 63 fine and 3 coarse transitions, read at the preamplifier
outputs, then ``.ac`` for the gains and ``.noise`` at a fine and a coarse preamplifier), and
an offset search of one fine and one coarse comparator. The noise is an estimate from
``.noise``, because ngspice has no periodic noise analysis.

Icarus too slow for a sine record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One 4096-sample record took 44 CPU-seconds in Icarus, against about 3 CPU-minutes for the
whole model run. The ``model`` bench builds the model with Verilator (0.34 s a record, the
same codes as Icarus on the same parameters), and the ``logic`` bench stays in Icarus.

Folder fit drifted
~~~~~~~~~~~~~~~~~~

With every pair offset free, the fit at tt reached widths of 132 mV and gains of 1.4 V,
with -40 mV on TM40, whose pair lies outside the sweep. The pairs outside the sweep are now
held at their taps, the others have a weak pull to their taps, and the fit stops when it
converges rather than after a fixed 40 iterations, which had left a 2 mV offset at 2.3 mV.

Preamplifier gain read off balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preamplifier gain was first read at transition 35, where comparator 0 is not at balance
(3.60 instead of 4.29). It is read at transition 32.

A broken circuit left no figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Under the planted latch fault the model's code fell back and transitions 1 to 4 lay below
the first sweep's start at 0.78 V, so the bench stopped with no figure. The static sweep now
runs from -13.5 to 77.5 LSB and takes each transition as the last rise through its code,
and the SNDR is printed before the INL comparison.

Sine input raced the latch
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sine was updated on the clock edges, so the latch could read either sample. It is
updated 100 ps off that grid, which moved the SNDR by about 0.002 dB.

The 20 MHz stretch row
~~~~~~~~~~~~~~~~~~~~~~

``sndr_20mhz`` reads 23.6 to 25.2 dB at the four corners (``signoff sim signoff/trafold.toml
model``, model) against 36. The fine path is the cause. With no lag the model gives 37.7 dB
at 20 MHz with the tt parameters, a longer coarse delay makes it worse (18.6 dB at 3.5 ns),
and a full-scale 20 MHz input folds into content up to about 125 MHz, far above a fine path
whose ring positions lag by 3.5 to 4.4 ns at tt. It is the limit that holds ``settling``
open. At 5 MHz most of the loss from the ideal 37.7 dB comes from the unequal lags of the
folder and interpolated positions: with equal lags of 4 ns the slow_cold parameters give
37.4 dB.

The coarse delay copy (2.5 ns) is shorter than the fine lags, so it was suspected too
(design review, finding 23). With the parameters of the model's tt run (``signoff sim
signoff/trafold.toml model --corner tt`` at 4f070c3 plus the model's changes) and only the
coarse delay changed in the parameter file, the 20 MHz record reads 24.33 dB for a coarse
delay of 1, 2, 2.5 and 3 ns and 13.14 dB at 4 ns. With no fine lag and no coarse delay it
reads 37.66 dB, and with no fine lag but the 2.5 ns coarse delay 10.50 dB. The coarse delay
is therefore inside its margin, and the fine path's own bandwidth is the whole cause.

Those figures came from the model's four small-signal lags, which the transistors do not
have (Fine-path lags that the model hid, below). With the lags taken per transition from a
sine transient, the row read 16.84 (tt), 15.19 (slow), 20.91 (slow_cold) and 14.59 dB
(fast) before the fine path was equalized, and 13.69, 12.97, 17.77 and 12.81 dB after it,
because the equalized fine path trails the coarse copy by 2.0 ns at tt (coarse 5.14 ns,
fine mean 7.15 ns). Setting only the coarse delays to the fine mean in the tt parameter file
of ``signoff sim signoff/trafold.toml model --corner tt`` on the kept circuit, and running
the model on it under ``build/``, lifted the row to 35.54 dB. A coarse copy of 0.9 pF instead of 0.5 pF matched the delays
(7.16 against 7.15 ns at tt) and gave 35.51, 34.30, 35.10 and 36.02 dB (``signoff sim
signoff/trafold.toml model`` at 808779b, model), but it lengthened settling at slow_cold
from 13.86 to 18.37 ns (Fine-path lags that the model hid, below). Settling is a binding
row, so the copy stays at 0.5 pF and the mismatch stands in ``signoff/pending`` as
``coarse_delay_match``.

SNDR without the mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The model gave every fine comparator the nominal offset and fitted the pair offsets from the
nominal sweep, so ``sndr_5mhz`` (36.1 to 36.5 dB) left out the largest error term (design
review, finding 17). As a sample of the row ``sndr_5mhz_mismatch``, the model bench now
sweeps the front end with the core split as drawn, fits each pair offset from that sweep,
and searches all 16 fine and 3 coarse comparators in one deck with the mismatch bench's
range, halvings and solver. The fine comparators come first under that bench's names, so
they get the same draws: at sample 3 both decks give the same 16 offsets to the last digit.
A nominal run keeps one search of each kind over 256 mV, wide enough for the planted latch
fault.

Samples 1 to 5 read 35.43, 35.42, 34.71, 34.99 and 35.35 dB with 0.161, 0.184, 0.211, 0.188
and 0.178 LSB RMS transition error (``signoff sim`` of the model bench with the row and
``--samples 5 -j 2``, working tree at 4f070c3 plus the model's changes, extracted core,
other blocks schematic), so the row is missed in samples 3 and 4 and stands in
``signoff/pending``. The SNDR does not follow the RMS error in order, because offset and
gain errors cost no SNDR. The model puts every transition of a sample within 0.027 to 0.049
LSB of the transistor crossings with the comparator offsets added.

With mismatch in the whole converter, the operating points of the sample's AC and noise
deck needed gmin stepping, and that deck took about 3.5 of sample 1's 5.4 CPU-minutes. Its
delays moved by at most 0.2 % and its noise estimate by 1.5 % against the nominal run, so
the deck now runs with every device's mismatch off, in about 47 CPU-seconds. Sample 1's
SNDR moved by 0.003 dB (35.4295 against 35.4261 dB). A sample costs 98 to 117 CPU-seconds.

Offset search of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's comparator search now uses the mismatch bench's trapezoidal rule at 200 ps and
stops at the last window. At tt the old settings (gear, 100 ps) found -41 uV, the new ones
-50 uV, and a converged search (gear, 50 ps, reltol=1e-5) -9 uV. The search node is
integrated only to reltol, and at 1e-4 its 16 mV step came out 40 uV long, which changed the
last decision. That is 0.002 LSB at the input, and the SNDR at tt read 36.3710, 36.3698 and
36.3649 dB. The folder fit and the ring solves now use scipy's ``least_squares`` and numpy's
``linalg.solve``. With the same search settings they give parameters within 0.22 uV of the
hand-written fit and the same SNDR and INL difference to four decimals.

Fine-path lags that the model hid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 5 MHz SNDR row was judged on the model alone, whose fine path held four first-order lags
from one 10 MHz AC point per ring position (3.51 to 4.35 ns at tt). A coherent 5.47 MHz
full-scale sine of 128 codes through the whole converter on transistors (bench ``sine``,
extracted core, other blocks schematic, encoder RTL in co-simulation) read 33.88 dB at tt,
while the model on the same sample instants read 37.04 dB and the ideal quantizer 37.16 dB;
110 of the 128 codes differed by up to 4 LSB (``signoff sim signoff/trafold.toml sine
--corner tt`` on 286203b plus the bench). The rows ``sndr_5mhz_transistors`` and
``sndr_model_agreement`` now hold that record at tt.

Cause. Sine transients of the front end with the clock held low (extracted core, run under
``build/``) put the folding signals' zero crossings 3.97 to 6.67 ns behind the source at tt,
with an RMS spread of 0.574 ns (0.947 ns at slow). Two terms made the spread. Each
conducting pair's tail charges its common source with C dVIN/dt, so a folder's crossings lag
by that current more or less with the parity of the pairs above them: about 0.9 ns at tt and
2 ns at slow on the extracted core, half that on the schematic. And positions 1, 2 and 3 of
each segment row trail the folder position by 0.61, 0.85 and 0.62 ns, their share of the
ring's RC. A third term, a shift of up to 0.33 LSB between the rising and falling input,
acts like a gain error and costs no SNDR.

Model. It now takes a delay and a dynamic shift per transition from a transient of that sine
through the whole analog part with the clock held low: the crossing of each preamplifier
output on the rising and the falling input against the instant at which the source passes
that transition's ``.dc`` level. A delay switched with the input's direction instead put
false steps at the sine's peaks and cost 3 dB in the model alone, so the shift form stays.
On the same circuit the model then read 34.65 dB against the transistors' 33.88 dB at tt
(0.76 dB apart, 18 codes differing by at most 1 LSB; 0.21 dB apart at slow), and
``sndr_5mhz`` read 34.07, 30.09, 33.96 and 35.02 dB at tt, slow, slow_cold and fast, with an
RMS spread of the 63 transition delays of 0.46, 0.88, 0.47 and 0.38 ns.

Attempts, each on the same figures:

1. Capacitors from VIN into the summing node that takes each folder's top pair inject half
   the charging current, so every crossing sees the same lag. A scan of the front-end
   transient put the best value at 0.25 pF on the extracted core at tt (0.30 pF overshoots,
   0.28 pF is best at slow, 0.14 pF on the schematic, whose common sources lack about
   200 fF of wiring). This alone left the ring positions' lag.
2. With the capacitors, an rppd in front of each fine comparator input of ring positions 0,
   1 and 3 (12.5 kohm, 3.3 kohm, 3.3 kohm; with the 69 fF preamplifier input the lag that
   each lacks against position 2). They carry no DC, so no transition moves, and the
   comparator's offset with a 14 kohm source equals that with 1.5 kohm (-19.7 uV at tt).
   Drawn and extracted: ``sndr_5mhz`` 37.71, 37.44, 37.63 and 37.78 dB; spread 0.105,
   0.140, 0.118 and 0.090 ns; transistors 37.50 dB at tt against the model's 36.84 dB on the
   same instants (0.66 dB apart, 23 codes differ). The 20 MHz figures fell (The 20 MHz
   stretch row, above).
3. The coarse copy at 0.9 pF, to follow the longer fine path: ``sndr_5mhz`` 37.70, 37.43,
   37.63 and 37.78 dB, coarse delay 7.16 ns against a fine mean of 7.15 ns at tt
   (``signoff sim signoff/trafold.toml model`` at 808779b). The clean-clone ``.ci/run`` at
   650e49e then read settling 18.37 ns at slow_cold. Settling at slow_cold alone (``signoff
   sim signoff/trafold.toml settling --corner slow_cold``, extracted core) read 13.26 ns
   before this work, 13.71 ns with the core capacitors only, 13.86 ns with the lag resistors
   added and 18.37 ns with the 0.9 pF copy, whose late ring tail after the step was not
   traced further. The copy went back to 0.5 pF (The 20 MHz stretch row, above).

The kept circuit is attempt 2. The clean-clone ``.ci/run`` at 9fce96a reads ``sndr_5mhz``
37.71, 37.44, 37.63 and 37.78 dB, the transistor record 37.50 dB at tt against the model's
36.84 dB, settling 14.55 ns at slow and 13.86 ns at slow_cold (15.74 and 13.26 ns before),
and ``sndr_5mhz_mismatch`` 36.62 to 37.08 dB over samples 1 to 5 at tt (34.71 to 35.43 dB
before), so that row is met too. ``make sine`` at 649ea2f reads 37.63 dB on transistors at
slow against the model's 37.96 dB. At slow the five mismatch samples read 33.99 to 34.88 dB
(``signoff sim signoff/trafold.toml model --corner slow -j 2`` at 10a039a), where the
folding gain of 1.2 doubles the comparators' share; the row covers tt only, and this stands
in ``signoff/pending`` as ``slow_mismatch_sndr``.

The same ``.ci/run`` reads ``transition_sigma`` 0.126 to 0.257 LSB with 10 of 30 samples
outside, against 0.130 to 0.267 LSB with 7 outside at 6fc7270. The capacitors and the lag
resistors carry no DC, so the ``.dc`` sweeps of that row cannot see them, and the
comparators' shares of samples 1 to 3 read the same to the third digit (0.153, 0.121 and
0.159 LSB). The redrawn core's extraction lists its devices in another order (the four
capacitors sit among the ring segments), which is taken to give its devices other draws;
no run with the old order on the new core was made to confirm it.

Encoder path lowercased in the sine record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``sine`` bench first named the encoder for its d_cosim model by its absolute path. A
clean clone under a folder with capitals in its name (``mktemp -d``) failed both of its
rows with no value, because ngspice lowercases that path and Icarus could not open the file
(``.ci/run`` at 51783ae). The bench now copies the encoder into its run folder under a
lowercase name and names it relative to that folder, as signoff does for a deck bench.

Latches that resolved together in the model's transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's parameter transient holds the clock low, so its operating point finds all
nineteen set-reset latches at their metastable point, and they resolved together about
1.2 ns into the run. With the planted ``latch_pair_width`` fault on the core with a tie
beside every sink, ngspice stopped there with "Timestep too small" at node CLK, so the fault
gave no value instead of a miss (``.ci/run`` at 2a01fac). The deck now pulls every latch
output low for 0.5 ns from 0.1 ns, as the ``input`` bench does; the faulted run completes
and misses ``model_agreement`` with 3.26 LSB (``signoff sim signoff/trafold.toml model
--corner tt`` on a patched copy), and on the nominal deck the preamplifier outputs read
after the lead-in move by at most 0.05 uV (tt, the converter deck of that ``.ci/run`` with
and without the kick).

Datasheet and window
--------------------

A missed row looked like a crash
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` exits 1 when a row is missed, as ``settling`` is, so the first datasheet
generator discarded a good run together with its record. It now keeps the run and reads its
tables strictly to their last point, so a truncated run still fails.

Encoder latency in the window testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window testbench first read the code one cycle after the capture, so an encoder with
one more cycle of latency would have shifted every code by one sweep point. Each point is
now held for three cycles, which the old and the new decode both pass (``make window``:
0.691 to 1.409 V at tt with either).

Folding plot over its size
~~~~~~~~~~~~~~~~~~~~~~~~~~

The 16 antialiased curves of the folding plot made a 202 KB picture. The generator saves
every plot through a 64-colour palette, which brings it to 46 KB.

Latches left metastable by the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With CLK held low, both inputs of every NAND SR latch are inactive and its two halves are
alike, so the operating point of the ``input`` bench put 18 of the 19 latch outputs at their
metastable point (0.585 V at tt, first cut of the bench at ab41d8d, whole converter,
extracted core, other blocks schematic). VDDD then read 528 uA, more than the 444 uA it draws while
converting, against 0.09 uA with the latches settled. A ``.nodeset`` on the outputs did not
help, because the gmin stepping that the operating point needed drops it. The bench now
pulls every latch output low with a 50 uA, 0.5 ns current pulse in a 10 ns transient with
the clock held low, checks that every output ends within 10 % of a rail, and reads the
static currents at the end.

A bias step deck that stopped short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``bias_step`` deck computed the overshoot with ``a < 0 ? b : c`` in a ``let``,
which ngspice's control language reads as a redirection from a file named ``0``, so the
figure was not printed and the run failed. The deck now selects the step direction with
``lt`` and ``gt``. Its first run also ended 1 us after the step, while VBP was still
falling by more than 1 % of the step. It now runs to 3 us and takes its level over the last
100 ns as the reference, across which VBP still creeps down by under 1 uV (``signoff sim
signoff/trafold.toml bias_step --corner tt`` at ab41d8d plus changes: a step of -1.44 mV,
no overshoot, within 1 % in 1.7 us).

Failed operating points in the input bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When Newton, gmin and source stepping all fail, ngspice 45 takes the end of a 10 us
transient as the operating point and says so only in a note. The ``input`` bench turns this
fallback off (``optran 1 1 1 0 0 0``), drops every plot before each analysis, and exits
with status 1 when an analysis leaves no vectors. A unit test on a network whose node
equation has no real solution covers it (``tests/test_input_bench.py``).

CPU time of the sign-off
------------------------

A mismatch sample took about 2 CPU-minutes. Half of its core sweep is spent expanding and
parsing the netlist split as drawn (35 s of 72 s in one probe under load), so a coarser
sweep saves little. The sample now sweeps in 4 mV steps (transition levels within 0.0001
LSB of a 2 mV sweep, ``signoff sim signoff/trafold.toml mismatch --samples 2``), searches
each comparator's offset in six halvings of 8 mV (0.125 mV, under 0.01 LSB at the input),
and takes the class shares in sample 1 only. Samples 1 and 2 read 0.1613 and 0.1843 LSB,
against 0.1610 and 0.1847 LSB before. The latch fault is aimed at ``model_agreement``,
which runs at tt only, so that it reruns one model run rather than four.

A subcircuit defined twice in the converter's decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logs of the decks that include the ladder (the ramp, power and settling logs of the
sign-off run, among others) start with ``Warning: redefinition of .subckt
trafold_ladder_unit, ignored``. The sign-off command drops a deck's copies of the listed cells, but
``trafold_ladder_unit`` is a subcircuit inside ``cells/trafold_ladder.spice`` and not a
listed cell, so it stays in the deck and comes again with the cells. Both copies are the
same text, so ngspice simulates the same unit either way.

No CPU time in the deck logs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rusage totcputime`` prints nothing in the ngspice 45 of this machine, so the ramp, power
and settling logs carried no time at all. The decks now print ``rusage time``, the elapsed
analysis time. Two copies of one deck run on a single core both reported 9.5 s against
5.1 s alone, so it is wall time and matches the CPU time only when the run has a core to
itself. The model bench prints its own CPU time, taken from the operating system.

Sign-off over the 2-core budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held to two cores, the clean-clone ``.ci/run`` before these changes needed 113.8 minutes and
221 CPU-minutes (design review, third review), six minutes inside the 120 that CI allows.
Four ramps of about 20 CPU-minutes and 30 mismatch samples of about 2.3 were most of it, and
every run that simulates the core extracts it with Magic first (about 4 CPU-minutes for its
462,000 contacts). The benches were cut as follows, each checked against its figures before
the change (extracted core, other blocks schematic, runs under ``build/`` with the deck
copied and one setting changed at a time).

Ramp. The input now rises 0.8 LSB a clock cycle instead of 0.31, over 84 decisions from
0.795 to 1.314 V. The narrowest code at that slope is 0.87 LSB at slow (0.90 at tt), because
the interpolated ring positions lag about 0.7 ns more than the folder taps, so a sample
still lands in every code at any phase. A step of 0.9 LSB would miss codes. One ramp takes
7 to 8 CPU-minutes at every corner instead of 19 to 22, and reads 64 codes in order at all
four (``signoff sim signoff/trafold.toml ramp --corner tt,slow,slow_cold,fast``). Against
the old deck each sample reads the same code once both are corrected for the front end's
6.2 ns delay, and latch decisions far from a threshold keep their delay within 1 ps. A
largest step of 1 or 2 ns saved only 4 % of the iterations and moved DOUT edges by up to
26 ps, so the 0.5 ns step stays.

Mismatch sample. The offset search runs with the trapezoidal rule and 200 ps steps and
stops as the last window closes, and the core sweep takes 8 mV steps (no folder crossing
moves by more than 0.001 LSB, no transition by more than 0.002 LSB). A converged reference
search (gear, 50 ps, reltol=1e-5) and the new settings agree on all 64 comparators of seeds
1, 2, 3 and 8, while the old gear search at 100 ps missed it by one last step (0.25 mV) on
comparator 15 of seed 2. Seeds 1 to 3 read 0.1618, 0.1848 and 0.2117 LSB against 0.1614,
0.1843 and 0.2113 LSB with the old bench. Looser settings (gear at 100 ps with reltol=1e-3,
either rule at 500 ps or more, or reltol=3e-4) each moved some offset by one last step. A
sample costs about 85 CPU-seconds instead of 120 to 140, of which about 27 s is the
expansion of the netlist split as drawn and two operating points. The class shares no
longer run in a sample of the row; ``make mismatch-shares`` runs them for samples 1 to 3.

Model. The ``.dc`` sweep runs on the front end alone with KLU (the comparators' inputs are
gates, and the sweep agrees with the whole converter's to 1 nV), the ``.ac`` runs use KLU
and the ``.noise`` runs go back to the sparse solver, and signals 1 to 3 share one operating
point halfway between transitions 33 and 34, because each analysis solves its operating
point from scratch in about 830 iterations. Their delays come out within 0.2 % of those at
their own crossings. The runtime of Verilator's model is compiled as one file without
optimisation, which leaves every code the same. One corner takes 80 to 125 CPU-seconds
instead of 150 to 240, and the SNDR moves by at most 0.012 dB (tt 36.3710 dB against
36.3768, slow 36.1173 against 36.1213, ``signoff sim signoff/trafold.toml model --corner
tt,slow``).

Power. The transient's largest step is 1 ns instead of the 100 ps print step, which saves
a quarter of its 6 CPU-minutes and moves the total by 0.0001 mW (15.8832 against 15.8831).

The comparator bench was tried with a largest step of 100 and 250 ps and with reltol=1e-3
and 3e-4. None was faster by more than 15 %, because its time points follow the latches'
own edges, so it is unchanged.

The clean-clone ``.ci/run`` at 4689db9 then took 26 minutes 22 seconds on 8 cores and 121.6
CPU-minutes, against 34 minutes 50 seconds and 190 CPU-minutes before. Every row's worst
figure is the same to three decimals but the model's SNDR, which moved by at most 0.012 dB.
That is still over the 100 CPU-minutes that CI aims at. About 28 CPU-minutes are the sign-off's own layout checks, which no bench setting
reaches: seven Magic extractions of the core at 3 to 4 CPU-minutes each (the build, each of
the two configurations, the ring fault's build and run, the latch fault's run and the layout
fault's run) and the core's DRC. The ramps take about 30 and the mismatch samples about 43.
Held to two cores (``taskset -c 0,1``), another clean clone of the same commit took
66 minutes 8 seconds and 126.6 CPU-minutes, inside the 120 minutes that CI allows. A
second 8-core run of a later commit that changed only documents took 29 minutes 35 seconds
and 138.9 CPU-minutes, so one run's CPU time varies by about a seventh.

Those CPU figures were taken in an earlier session whose machine and way of counting were
not recorded. Counted from the machine's own CPU counters (user, nice and system time of
every core in ``/proc/stat``) over a clean-clone ``.ci/run`` with nothing else running, the
landed commit 4f070c3 took 14 minutes 54 seconds and 71 CPU-minutes on 8 cores of this
session's machine. Commit 438ef48, which adds the model's five mismatch samples, the bubble
checks across the whole window and the settling bench's extra nodes, took 16 minutes
16 seconds and 79 CPU-minutes on 8 cores, and 37 minutes 56 seconds and 72 CPU-minutes held
to two cores (``taskset -c 0,1``), with the same verdicts. Both are inside the 30 minutes
and 100 CPU-minutes that CI aims at, on this machine. A slower machine of the same kind
would need more, so the figures are recorded with each landing.


The logic bench, whose 130272 encoder checks take 4 minutes 26 seconds of one core in
Icarus alone (``signoff sim signoff/trafold.toml logic`` at cbe6e45), ran past its 5-minute
time-out in two clean-clone ``.ci/run`` in a row (cbe6e45, with a recorded sine run beside
it, and c3a5504, with nothing else running), beside the other benches of the sign-off; the
run before them (2a01fac) finished it in 4 minutes 26 seconds. Its time-out is 15 minutes
now. The bench and its checks are unchanged.
