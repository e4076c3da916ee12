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
