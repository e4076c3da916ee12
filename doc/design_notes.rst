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
