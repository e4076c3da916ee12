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

Second-cut core
===============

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
     - 24 separate instances of w=40u l=0.5u, 960 um in all
     - W/L 1920 keeps 50 uA in weak inversion, so the folder slope S (gm/ID) is high; the
       groups average the kit's length mismatch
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
--------------------------------

A preamplifier tail unit must be the same devices as the core's: sg13_hv_pmos w=40u l=2u on
VBP under a cascode w=40u l=1u on VBPC, 20 uA each. With these devices the unit source keeps
about 125 mV and the cascode about 125 mV above saturation at slow_cold with the common
source at 1.4094 V plus one Vsg. A unit of another size on VBP does not carry 20 uA.

Length mismatch of the pairs
----------------------------

The first sizing (one instance of w=320u l=0.4u a device) gave 0.67 to 1.45 LSB RMS in
three samples (``mismatch``, tt, schematic), nearly all from the folders. With the mismatch
switched off in every other device class, the pairs alone gave 0.75 LSB in sample 1. The
kit draws a length deviation of 3 nm for each instance whatever its width, and at
L = 0.4 um that one draw moves Vgs by 1.39 mV at 50 uA (0.82 mV at 0.5 um, 0.30 mV at
1 um). The folder's net slope is only S = 0.4 to 0.6 of one pair's, so a pair offset moves
its crossing by about 1/S times as much. The pairs are now 24 separate finger groups at
L = 0.5 um, which cuts the length share by about five, and W/L 1920 raises S. In the
same run the tails alone gave 0.10 LSB (units of 40/2 um carry about 0.2 % each, not the
0.06 % of the budget) and the sinks with the cascodes 0.13 LSB. The sinks were then made
longer and narrower (high overdrive), and their current cut from 260 to 180 uA.

Step figures
------------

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
the slew of the crossing pairs' common sources, which each carry 1.92 mm of pair width, and the rest is the tail of the ring at about 1.8 ns. The row stays open. A
faster core needs narrower or shorter pairs, and both undo the mismatch figures above.

Static figures
--------------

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
--------

Ten samples of ``mismatch`` (tt, schematic, words 8 and 8) gave 0.103 to 0.227 LSB RMS,
two of them above the 0.2 LSB row (samples 1 and 6). The folder part was 0.059 to
0.193 LSB and the comparators, still the first cut's, 1.21 to 2.18 mV RMS. The shares of the
device classes were not measured again on the kept core (in the first sizing the tails alone
gave 0.10 LSB). Five samples of another draw (``--seed 1``) gave 0.126 to 0.193 LSB.
The tail share is set by the 40/2 um unit that the bias lines are built on,
and the pair share can only fall at the price of a slower slew. The row stays open.
