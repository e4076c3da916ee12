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
range. STATUS_SLOW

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
(``pre_*.sp`` runs of the comparator). A spike of about 0.3 V for 200 ps remains at each
latch reset edge, up to 1.38 V at slow_cold, above the 1.32 V rating of the thin-oxide
device. Removing the stack-node reset devices cut it to 1.22 V but brought back a wrong
decision after a large input, so that fix was not kept. This case stays open.

Trim switch drift at the extreme words
--------------------------------------

The top trim switches sit near 1.5 V with their body at VSS, and a 100 um switch there
goes from 30 ohm at tt to 74 ohm at slow. Meeting the 0.2 LSB drift limit takes about
42 mm of hv NMOS width in total. The drift stays under 0.2 LSB for words 4 to 12 and
reaches 0.237 LSB at slow for offset 0 with gain 15 (``benches/blocks/ladder_dc.sp``
swept over every word pair).
