Trafold datasheet
=================

Trafold is a 6-bit, 100 MS/s folding and interpolating ADC hard macro on IHP SG13G2. It
digitizes a processor's core rail from 0.80 to 1.30 V (1 LSB = 7.8125 mV) for adaptive
clocking, with one clock cycle of latency. Four hv PMOS folding amplifiers with a folding
factor of 4 drive a closed resistive interpolation ring that makes 16 folding signals.
Sixteen fine comparators read the ring and three coarse comparators on the input pick the
fold. The encoder places the fine position in a window of 32 LSB chosen by the coarse code,
so a coarse error of up to 6 LSB leaves the code right. The ring averages the zero-crossing
errors of the folding pairs, so no offset compensation is used. You trim offset and gain
once, with two 4-bit words on the reference ladder.

Every analog block is a SPICE subcircuit on the kit's devices, and the encoder is
synthesisable SystemVerilog. The core (folders, tails, cascodes, sinks, loads and ring) is
drawn, passes DRC and LVS, and is simulated from its extraction. The ladder, level shifters,
bias, comparators and clock driver are simulated from their schematics. Every figure below
says which of these it comes from.

Block diagram
-------------

.. code-block:: text

    VREFP --- reference ladder (rppd, taps -40..100 LSB, offset and gain trim legs) --- VREFN
                | 36 folder taps, coarse taps 12, 32, 52
    VIN ------> core: 4 folders x 9 hv PMOS pairs -> 8 summing nodes -> 8 output cascodes
                |     -> rppd loads and common-mode sinks -> closed 32-segment ring
                |     -> 16 folding signals R(n) - R(n+16)
    IBIAS ----> bias (cascoded PMOS mirror) -> VBP, VBPC to the tails; VBCAS, VBN to the core
    CLK ------> clock driver -> 19 comparators (hv PMOS preamplifier, lv StrongARM, NAND SR latch)
    TRIM_* ---> level shifters -> ladder trim switches
    16 fine + 3 coarse decisions -> encoder (falling-edge capture, decode, window, saturate,
                                    rising-edge output register) -> DOUT[5:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 56

   * - Pin
     - Direction
     - Domain
     - Function and range
   * - VIN
     - input
     - analog
     - input, 0.80 to 1.30 V for codes 0 to 63, driven from a 50 ohm source
   * - VREFP, VREFN
     - input
     - analog
     - ladder references, 1.6127 V and 0.3857 V, which put tap 0 at 0.80 V and tap 64 at
       1.30 V with both trim words at 8
   * - IBIAS
     - input
     - analog
     - bias current of 20 uA, sunk from the diode-connected PMOS of the bias cell
   * - CLK
     - input
     - VDDD
     - sample clock, 100 MHz, 50 % duty cycle
   * - RST_N
     - input
     - VDDD
     - asynchronous reset of the encoder, active low; DOUT reads 0 while it is asserted
   * - TRIM_OFFSET[3:0], TRIM_GAIN[3:0]
     - input
     - VDDD
     - static trim words, offset binary, 8 is no correction
   * - DOUT[5:0]
     - output
     - VDDD
     - output code, registered on the rising edge of CLK
   * - VDDA
     - supply
     -
     - 3.3 V +- 10 %, for the ladder switches, level shifters, bias, core and preamplifiers
   * - VDDD
     - supply
     -
     - 1.2 V +- 10 %, for the clock driver, latches and encoder
   * - VSS
     - ground
     -
     - common ground of both domains

Operating conditions
--------------------

The macro works from 0 to 110 C at both supplies within 10 % of nominal. It is verified at
four corners, with the trim words found at tt frozen for the other three.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDDA (V)
     - VDDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 2.97
     - 1.08
     - 110
     - wcs
   * - slow_cold
     - ss
     - 2.97
     - 1.08
     - 0
     - wcs
   * - fast
     - ff
     - 3.63
     - 1.32
     - 0
     - bcs

Driving and supplying the macro
-------------------------------

VIN drives the gates of the 36 folder pairs directly and the three coarse comparators through
one ring segment each, since the macro has no track-and-hold. Your driver therefore sees 22.8
to 25.6 pF over the corners, up to 1.6 pF more at the top of the input range than at the
bottom. Behind a 50 ohm source this capacitance makes a pole at 124 to 131 MHz, a time
constant of 1.22 to 1.28 ns, which adds to the settling of the folding signals after a step.
A source of more than 50 ohm slows the input further. The capacitance comes from the .ac current into VIN of
the whole converter with CLK held low (``make input`` at cbe6e45).

.. include:: datasheet_input.rst

The reference ladder runs from VREFP to VREFN, so VREFP must source and VREFN must sink
0.73 to 0.86 mA. The bias cell holds IBIAS at 2.0 to 2.8 V while it sinks 20 uA, and your
current sink must work at that voltage. VDDA draws 4.3 to 4.5 mA whether or not the macro
converts, since the folder, preamplifier and bias currents are constant. With CLK held low,
VDDD draws only leakage. At 100 MS/s it draws about 0.44 mA.

The codes are wrong until the bias and the interpolation ring have settled, which takes
microseconds after VDDA, VDDD and IBIAS are applied, and again after IBIAS is removed and
returns. Discard the codes of that time. No run of this project has measured it yet, so no
figure is given here.

.. include:: datasheet_supply.rst

Transfer
--------

Code k covers the inputs from 0.80 V + k LSB to 0.80 V + (k + 1) LSB, so the ideal
transition k (k = 1 to 63) lies at 0.80 V + k LSB. Transition k is where folding signal
k mod 16 crosses zero. The transition levels below are the .dc zero crossings of the
extracted core's folding signals, referred to VIN, without comparator offset.

.. include:: datasheet_transfer.rst

.. include:: datasheet_folding.rst

Input window
~~~~~~~~~~~~

Below 0.80 V the code reads 0, and above 1.30 V it reads 63, within a window that the
encoder's decode sets. With ideal decisions the window runs from -15 LSB (0.6828 V) to
79 LSB (1.4172 V). From -14 LSB (0.6906 V) to 78 LSB (1.4094 V) a single wrong fine
decision (a bubble) moves the code by one LSB at most, so the output still saturates there.
Beyond the window the fine code is placed in the wrong fold and the output wraps to a code
inside the range, so you must keep VIN inside the window at every corner.

The window is measured by the ``window`` bench (``make window``). A .dc sweep of the
ladder, level shifters, bias and extracted core from 0.60 to 1.50 V in 1 mV steps, with the
trim words frozen, gives the signs of the 16 fine ring differences and of VIN against the
coarse taps T12, T32 and T52. The RTL encoder decodes every point in Icarus. The table
gives the lowest and the highest input between which every point below the first transition
reads 0 and every point above the last reads 63, so each edge is known to within the
1 mV step (0.13 LSB).

.. include:: datasheet_window.rst

At tt, slow_cold and fast the measured window is the designed one to within the step. At
slow it is about half an LSB wider at both ends, since the fine transitions at -15 and
79 LSB, which set its edges, lie further out there. You can rely on 0.691 to 1.409 V at
every corner, with a bubble or a comparator offset of up to one LSB at its edges. The sweep
leaves out the comparators' offsets, which move each edge by their offset over the local
folding gain.

Trim
----

A step of TRIM_OFFSET moves every tap by 0.5 LSB, and a step of TRIM_GAIN changes the span
of taps 0 to 64 by 0.5 LSB. Both senses are positive: a higher TRIM_OFFSET raises every tap,
and a higher TRIM_GAIN widens the span of taps 0 to 64. A search that bisects with the
opposite sense drives a word to the end of its range. You trim once, at 27 C and typical
supplies, and keep the words for every condition. ``make trim`` runs the trim search on
ladder, level shifters, bias and core at tt:

1. TRIM_GAIN is set on the spacing of the transitions nearest 1.25 V and 0.85 V (t58 - t6),
   bit by bit from the top, with TRIM_OFFSET at 8.
2. TRIM_OFFSET is then set on t6 the same way.
3. The words are written to ``trim/words.spice``, which every bench at every corner reads.

The search stops with an error when the error lies beyond the trim range, or when a step
moves its figure by less than half or more than one and a half of the nominal step in that
sense. For the macro as drawn it finds 8 and 8, with residues of 0.007 LSB in offset and
0.004 LSB in gain, and
with the references shifted by 2 LSB it finds the words that each shift calls for, both
ways for offset and for gain (the ``trim`` bench at tt in the run of the performance table,
extracted core, other blocks schematic).

Timing
------

The latches evaluate on the rising edge of CLK and reset while CLK is low. Their SR latches
hold each decision through the reset, the encoder captures them on the falling edge, and
DOUT is registered on the next rising edge. A sample taken on one rising edge therefore
appears on DOUT one cycle later, after the register's clock-to-output delay.

.. list-table:: Timing budget at the slow corners
   :header-rows: 1

   * - Item
     - Budget
   * - CLK pin to latch clock
     - 150 ps, skew between latches 10 ps
   * - Latch and SR latch, 1 mV at the preamplifier input
     - 1.5 ns
   * - Setup margin at the falling-edge capture
     - 2 ns
   * - Encoder and output register
     - 4 ns, positive slack with 5 % derate at slow and fast

A 1 mV decision takes 0.71 ns at most at every crossing of supply, temperature and process
(``make crossings``, ``comparator`` bench, schematic). The encoder goes through the kit's
OpenROAD flow on sg13g2_stdcell (``make flow``) with both Liberty corners and a 5 % derate.
Its constraints take the decisions 3.65 ns after the rising edge (latch clock, latch and the
2 ns margin), give the decode 4 ns from the falling-edge capture to the output register, and
ask DOUT to be valid 4 ns after its rising edge. The routed encoder has no violation, a
worst setup slack of 1.17 ns and a worst hold slack of 0.23 ns (``flow_setup`` and
``flow_hold`` in the table below). It is 137 um square with 266 cells (``flow`` bench of the
run of the performance table).

Settling
~~~~~~~~

After a full-scale step the folding signals must settle to within 0.5 LSB, referred to the
input, in 6 ns. The converter misses this row, as the figure shows. The common sources of
the crossing pairs slew for about 3.4 ns and the ring's slowest mode adds a tail of about
1.8 ns. There is no track-and-hold, so a sample taken within that time after a full-scale
step can read a wrong code.

.. include:: datasheet_settling.rst

Spectrum
~~~~~~~~

The dynamic rows come from the real-number model at each corner's parameters, with the
zero crossings, gains, latch offsets and noise of block simulations at that corner, and a
delay and a dynamic shift for each transition from a transient of a 5 MHz full-scale sine
through the whole analog part with CLK held low. A record of the whole converter on
transistors confirms the model: a coherent 5.47 MHz full-scale sine through 50 ohm, 128
codes read from DOUT (extracted core, other blocks schematic, encoder in co-simulation).

.. include:: datasheet_spectrum.rst

Without mismatch the model's SNDR at 5 MHz is 37.4 to 37.8 dB over the four corners against
35 dB, and the model's INL lies within 0.022 LSB of the transistor INL at tt (rows
``sndr_5mhz`` and ``model_agreement``). On transistors the record reads 37.50 dB at tt, and
the model on the same sample instants lies 0.59 dB from it (rows ``sndr_5mhz_transistors``
and ``sndr_model_agreement``). At slow the record reads 37.64 dB against the model's
37.96 dB (``make sine`` at cbe6e45). The model adds an input-referred noise of 175 uV RMS at tt, an estimate from
``.noise`` of the core and a preamplifier, because ngspice has no periodic noise analysis.

Mismatch moves every transition of a part by its own amount, so it lowers the SNDR. In each
of five fixed-seed mismatch samples at tt the model takes its pair offsets from that
sample's sweep of the extracted core and all 19 comparator offsets from that sample's
search (row ``sndr_5mhz_mismatch``). The SNDR then reads 36.6 to 37.1 dB, and every sample
meets 35 dB. The row is judged at tt. At slow, where the folding gain is 1.2, the same five
samples read 34.0 to 34.9 dB (``signoff sim signoff/trafold.toml model --corner slow`` at
cbe6e45), so a part at slow can miss 35 dB. The table gives each figure, labelled.

.. include:: datasheet_sndr.rst

Performance
-----------

The table lists every row of the specification at every corner, with the view that its
bench simulates. A stretch row is printed and gates nothing. A row whose bench has not run
reads "not yet run", and an empty cell is a corner that the row does not cover.

.. include:: datasheet_rows.rst

Two binding rows of the specification are missed, and both stand as open items of the
project:

- The untrimmed RMS transition error is 0.140 to 0.240 LSB over the 30 mismatch samples
  against 0.2 LSB, with 8 samples outside (``mismatch`` at tt in the run above, extracted
  core, other blocks schematic). The comparators' offsets of 1.8 to 3.1 mV RMS a sample,
  divided by a folding gain of about 2.2, add 0.10 to 0.18 LSB a sample and are its largest
  term. The DNL and INL rows are simulated without mismatch, so the DNL and INL of a part
  also carry this error.
- Settling takes 14.6 ns at slow and 13.9 ns at slow_cold against 6 ns, judged against the
  settled level of a ``.dc`` at the step's end level (``settling`` in the run above, whole
  converter, extracted core, other blocks schematic). After a full-scale step the ladder
  taps recover with a time constant of about 130 ns, so a folding signal still lies up to
  0.19 LSB from its settled level 45 ns later.

The stretch row at 20 MHz is missed as well, at 12.7 to 17.5 dB against 36 dB (model). The
coarse comparators see the input about 2 ns before the fine comparators at tt (delays of
the model's parameters, ``make sine`` at cbe6e45), and a full-scale 20 MHz input moves
about 4 LSB a nanosecond at mid-scale, so a coarse decision can be about 8 LSB off, more
than the 6 LSB that the encoder's windows absorb. With only the coarse delays set to the
fine path's mean in the tt parameters of ``signoff sim signoff/trafold.toml model --corner
tt`` on the circuit before the sink rows gained a substrate tie beside every finger, the
model read 35.5 dB at 20 MHz (design notes, The 20 MHz stretch row; not run again since).

Layout
------

.. figure:: trafold_core_layout.png
   :width: 100%

   The drawn core, 1.37 mm by 0.49 mm (0.67 mm2), from ``make layout-plot``. Each folder is
   one band of nine pair slots with its two interleaved sinks below and its two output
   cascodes at the right end. The loads and the four rows of the ring sit on the right.

The core passes the kit's DRC and LVS. Every part of its N+ active lies within 11.37 um of a
substrate tie against the 20 um of rule LU.b, which the layout script checks part by part
when it draws the core (drawn layout, ``make gds`` in the clean-clone ``.ci/run`` at
c3a5504), since the kit's DRC deck judges that rule only region
by region.

Every figure of this datasheet that names the extracted core comes from its
capacitance-only extraction, which holds no wire resistance. On the sign-off's extraction
with resistance the drawn core misses the DNL and INL limits at every corner (0.615 and
1.108 LSB at tt), because its supply buses and folder-node tracks are too narrow, and the
same wiring exceeds the kit's current limits. These figures come from the design review
and were not rerun for this copy. The core's wiring is redrawn before the macro is used.

Making this datasheet
---------------------

The plots and the generated tables come from ``doc/datasheet.py``, which ``make datasheet``
runs. It needs matplotlib (``python3 -m pip install --user matplotlib``). By default it
first runs ``linearity`` at tt, ``settling`` at slow and ``model`` at tt into
``build/datasheet``, one at a time, and then reads the rows from the ``signoff run`` folder
in ``DATASHEET_RUN`` (``build/signoff/trafold`` unless you give another), the window from
``make window``, and the input capacitance, reference and static supply currents from
``make input``. The currents while converting come from the ``power`` bench of the rows'
run, or of the run that ``--power`` names. Each caption and table names the run and the commit that made it. The
generator writes every plot and table that it can, and exits with an error that names each
one whose run is missing.

.. code-block:: sh

    signoff run signoff/trafold.toml
    make window
    make input
    make datasheet DATASHEET_COMMIT=$(git rev-parse --short HEAD)

You can also give ``--rows`` more than once, for runs that each hold other rows, and
``--linearity``, ``--settling`` and ``--model`` to plot from a whole sign-off run. The tables
and plots in this copy were made at commit cbe6e45 from the ``signoff run`` of a clean-clone
``.ci/run`` (``make check``), from ``signoff sim signoff/trafold.toml logic`` for the two
logic rows, and from ``make window`` and ``make input``. In that ``.ci/run`` the logic bench
ran past its time-out, then 5 minutes and now 15, so its rows come from the separate run,
which took 4 minutes 26 seconds alone. Each run folder
holds its command and commit in ``datasheet_run.txt``:

.. code-block:: sh

    make check
    signoff sim signoff/trafold.toml logic --out build/logic_check
    make window
    make input
    make datasheet DATASHEET_RUN="build/signoff/trafold --rows build/logic_check" \
        DATASHEET_PLOTS="--linearity build/signoff/trafold --settling build/signoff/trafold \
        --model build/signoff/trafold"
