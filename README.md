# Trafold

Trafold is a 6-bit, 100 MS/s folding and interpolating ADC hard macro on IHP SG13G2. It
digitizes a processor's core rail from 0.80 to 1.30 V (1 LSB = 7.8125 mV) for adaptive
clocking, with one clock cycle of latency. Four hv PMOS folding amplifiers with a folding
factor of 4 drive a closed resistive interpolation ring that makes 16 folding signals.
Sixteen fine comparators read the ring, three coarse comparators on the input pick the
fold, and the encoder places the fine position in a 32 LSB window chosen by the coarse
code. The ring averages the zero-crossing errors of the folding pairs, so no offset
compensation is used. Two 4-bit words on the reference ladder trim offset and gain once.

```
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
```

## Status

This is the second cut, with its real-number model, the encoder through the kit's OpenROAD
flow, and the datasheet (`doc/datasheet.rst`). Every analog block is a hand-written SPICE
subcircuit on the kit's devices, and the encoder is synthesisable SystemVerilog. The core (folders, tails,
cascodes, sinks, loads and ring) is drawn by `layout/trafold_core.py`, passes DRC and LVS in
`signoff/trafold_core.toml`, and every bench that holds the core simulates its extraction.
The other blocks are simulated from their schematics. What is not met or not built is
listed in `signoff/pending`, which CI prints.

![The drawn core](doc/trafold_core_layout.png)

The picture is made by `make layout-plot` from the GDS that `make layout` draws. The core
is 1.37 mm by 0.49 mm. Each folder is one band of nine pair slots (a pair of 24 interleaved
groups of two fingers, its five tail units centred under it), with the folder's two
interleaved sinks below and its two output cascodes at the right end. The loads and the
ring's four rows of eight segments, each row with a dummy segment at both ends, sit on the
right.

Every figure in this table comes from the `signoff run signoff/trafold.toml` (`make check`)
of a clean-clone `.ci/run` at commit cbe6e45, with the core extracted and the other blocks as
schematics, except the model rows, which come from the real-number model at each corner's
parameters, and the two logic rows, which come from `signoff sim signoff/trafold.toml logic`
at the same commit: in that `.ci/run` the logic bench ran past its time-out, then
5 minutes, which is now 15 (alone it takes 4 minutes 26 seconds; design notes, Sign-off
over the 2-core budget). The corners
are tt (3.3 V, 1.2 V, 27 C), slow (ss, 2.97 V, 1.08 V, 110 C, resistors and capacitors wcs),
slow_cold (as slow at 0 C) and fast (ff, 3.63 V, 1.32 V, 0 C, bcs). The trim words found at
tt are 8 and 8, which `trim/words.spice` holds frozen for every corner.

| Row | Limit | tt | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| Ramp, codes in order (whole converter, encoder in co-simulation) | 64 | 64 | 64 | 64 | 64 | met |
| Missing codes | 0 | 0 | 0 | 0 | 0 | met |
| Largest DNL | 0.5 LSB | 0.040 | 0.050 | 0.040 | 0.040 | met (stretch 0.35 met) |
| Largest INL against the ideal levels | 0.75 LSB | 0.051 | 0.127 | 0.044 | 0.072 | met |
| Offset error, words frozen | 1 LSB | -0.033 | 0.052 | -0.044 | -0.045 | met |
| Gain error, words frozen | 1 LSB | 0.084 | -0.039 | 0.083 | 0.117 | met |
| Untrimmed transition error, RMS, 30 samples | 0.2 LSB | 0.140 to 0.240 | | | | missed (8 of 30) |
| Folding signals that turn back inside the range, 30 samples (project row) | 0 | 0 | | | | met |
| Settling of the 16 folding signals, against the settled level | 6 ns | | 14.6 | 13.9 | | missed |
| Total power at 100 MS/s, full-scale 5 MHz input, encoder as gates | 20 mW | 15.9 | | | | met |
| SNDR at 5 MHz, model | 35 dB | 37.7 | 37.4 | 37.6 | 37.8 | met |
| SNDR at 5 MHz, model with the mismatch of 5 samples (project row) | 35 dB | 36.6 to 37.1 | | | | met |
| SNDR at 5 MHz, whole converter on transistors, 128-code sine record (project row) | 35 dB | 37.5 | | | | met |
| Model SNDR against the transistors' on the record's instants (project row) | 1 dB | 0.59 | | | | met |
| SNDR at 20 MHz, model (stretch) | 36 dB | 13.6 | 13.0 | 17.5 | 12.7 | missed, gates nothing |
| Model INL against transistor INL | 0.25 LSB | 0.022 | | | | met |
| Encoder bench against the model, failed checks | 0 | 0 | | | | met |
| Output bits unknown after reset (Icarus) | 0 | 0 | | | | met |
| Routing violations of the encoder (OpenROAD) | 0 | 0 | | | | met |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate | 0 ns | 1.06, 0.23 | | | | met |
| Peak latch input gate (project row) | 1.32 V | 1.050 | 1.097 | 1.096 | 0.980 | met |
| Wrong comparator decisions in six cycles (project row) | 0 | 0 | 0 | 0 | 0 | met |
| Trim words differing from the frozen ones (project row) | 0 | 0 | | | | met |
| Shifted-reference trim cases that miss their words (project row) | 0 | 0 | | | | met |

Five planted faults are caught: `ring_without_inversion` (the ring closes onto the wrong
folder output; 5 to 9 missing codes in `linearity`), `latch_pair_width` (one latch input
device of every comparator at a tenth of its width; the model's codes leave their order and
its INL lies 3.26 LSB from the transistor INL), `window_boundary` (the encoder's first
window closed one position late; 10 failed bubble checks of the `logic` bench) and, in the
core's own configuration, `narrow_ring_segment` (refused by LVS); and, in the unit tests,
`sink_ties_every_second` (a substrate tie beside every second sink finger; the layout script
refuses it, 1935 um2 of N+ active in 48 pieces beyond 20 um of a tie, which the kit's DRC
deck passes).

The drawn core's own configuration (`signoff run signoff/trafold_core.toml`) has no DRC
error, matches its schematic in LVS, and holds the project row `interpolation`: no
interpolated transition lies more than 0.15 LSB from the line between its two folder
transitions, on the core alone with the real ladder and bias (0.040, 0.042, 0.040 and
0.039 LSB at tt, slow, slow_cold and fast, extracted, in the same `make check`). The core's
area is 0.67 mm2.

The linearity bench also prints the folding gain at the crossings: 2.22 on average at tt
(2.13 at its lowest), 1.20 at slow, 2.77 at slow_cold and 2.52 at fast. The ring common
mode is 0.948 V at tt, 1.059 V at slow, 1.038 V at slow_cold and 0.850 V at fast.
Each sample of the mismatch row prints the comparators' share of its untrimmed error, and
`make mismatch-shares` prints the share of every other device class for samples 1 to 3:

| Class | Sample 1 | Sample 2 | Sample 3 (LSB RMS) |
|---|---|---|---|
| comparators (offset over the local folding gain) | 0.153 | 0.122 | 0.159 |
| pairs | 0.080 | 0.085 | 0.081 |
| tails and bias | 0.057 | 0.083 | 0.072 |
| loads and ring | 0.023 | 0.045 | 0.055 |
| ladder | 0.023 | 0.027 | 0.023 |
| sinks and output cascodes | 0.015 | 0.020 | 0.015 |
| systematic (no mismatch) | 0.030 | 0.030 | 0.030 |

The comparators' shares and the other classes' come from the `.ci/run` and from
`make mismatch-shares` at commit 4689db9. The comparators are those of today, and the
comparators' shares of samples 1 to 3 read 0.154, 0.121 and 0.159 LSB in the `.ci/run` at
cbe6e45. The core has since gained four capacitors, which carry no DC, and a substrate tie
beside every sink finger, and its extraction now lists its devices in another order; the
other classes' shares were not run again.

Each class's share comes from a run of its own with the other classes' mismatch off, so it
is that class's spread at the sample's seed, not its exact part of the sample. The
comparators' offsets, 1.8 to 3.1 mV RMS a sample, are the largest term, and they hold the
mismatch row open. The same mismatch, taken into the real-number model sample by sample,
brings its 5 MHz SNDR to 36.6 to 37.1 dB at tt, so every sample meets 35 dB (model, the
`.ci/run` at cbe6e45). The row is judged at tt only; at slow, where the folding gain is 1.2, the
same five samples read 34.01 to 34.88 dB (model, `signoff sim signoff/trafold.toml model
--corner slow` at cbe6e45), which `signoff/pending` lists. Settling is held
open by the slew of the crossing pairs' common sources and the ring's tail. At slow_cold the
ring's common mode swings by up to 198 mV after a step and recovers with 2.9 to 3.5 ns over
both slow corners, and the slowest common source takes 4.7 ns (`settling` in the same run,
whole converter, extracted core, other blocks schematic). The design notes record the
attempts on both rows.

The real-number model takes its zero crossings, folder gains, ring weights, latch offsets
and a noise estimate from block simulations at each corner, and a delay and a dynamic shift
for each of its 63 fine and 3 coarse transitions from a transient of a 5 MHz full-scale sine
through the whole analog part with the clock held low. It decodes with the encoder itself.
The `sine` bench confirms it on transistors: a coherent 5.47 MHz full-scale sine through
50 ohm, 128 codes read from DOUT of the whole converter (extracted core, other blocks
schematic, encoder in co-simulation), reads 37.50 dB at tt against the model's 36.90 dB on
the same instants (same run), and 37.64 dB at slow against the model's 37.96 dB (`make sine`
at cbe6e45). The model misses the
20 MHz stretch row because the coarse path leads the fine path by about 2 ns, which a
full-scale 20 MHz input turns into coarse errors of about 8 LSB; `signoff/pending` lists it.
The encoder has a design area of 3631 um2 (34 % utilization) after the stock flow (`flow`
bench of the same run).

Inputs from 0.683 V to 0.80 V read code 0 and inputs from 1.30 V to 1.417 V read code 63 at
slow_cold and fast (tt: 0.683 V and 1.418 V; slow: 0.680 V and 1.422 V), measured by `make
window` at commit cbe6e45 on the extracted core, other blocks schematic, and decoded by the encoder. From -14
to 78 LSB (0.691 to 1.409 V) a single bubble in the fine code moves the output by one LSB at
most (`logic` bench, ideal model). The datasheet gives the window at each corner, and the
input capacitance (22.8 to 25.6 pF, a 1.2 to 1.3 ns pole through 50 ohm; `make input` at
cbe6e45, whole converter, extracted core, other blocks schematic), the reference currents and the
supply currents that a driver and a supply must provide.

The drawn core's wiring does not yet work in silicon. Every bench simulates the core's
capacitance-only extraction, which holds no wire resistance. On the sign-off's extraction
with resistance, the core's 0.4 um Metal2 supply buses and 0.3 um Metal3 folder-node tracks
take the DNL to 0.615 LSB and the INL to 1.108 LSB at tt (0.850 and 1.699 LSB at slow), and
the same wiring exceeds the kit's current limits (design review, findings 30 to 38, taken
from that review and not rerun here). The binding DNL and INL rows are therefore met only on
the capacitance-only extraction. `signoff/pending` lists the wiring and its current limits.
Rule LU.b (every part of N+ active within 20 um of a substrate tie), which the kit's DRC
deck judges only region by region, is checked part by part by the layout script, which
refuses a layout that breaks it: every part of the core's N+ active lies within 11.37 um of
a tie (drawn layout, `make gds` in the clean-clone `.ci/run` at c3a5504).

CPU time: one ramp takes 7 to 8 CPU-minutes at each corner, one mismatch sample about
85 CPU-seconds, one model run 91 to 111 CPU-seconds, one mismatch sample of the model 137 to
149 CPU-seconds and the transistor sine record with its model about 6.5 CPU-minutes
(`make check` at 9fce96a; design notes, Sign-off over the 2-core budget). The whole of
`.ci/run` on a clean clone with an empty HOME and the shared folder beside it (commit
9fce96a) took 19 minutes 27 seconds of wall time on 8 cores and 92 CPU-minutes, with the
figures above, `SIGNOFF OPEN` for `signoff/trafold.toml` (every failure on the pending list)
and `SIGNOFF PASS` for `signoff/trafold_core.toml`. A clean clone of commit 15d0b6f, whose
circuits, benches and limits are those of 9fce96a, gave the same figures and verdicts in
21 minutes 25 seconds and 102 CPU-minutes, over the 100 CPU-minute aim, which
`signoff/pending` lists. Clean clones of 35ef9d9, 2a01fac and c3a5504 took 106.7 CPU-minutes
(22 minutes 33 seconds), 112 CPU-minutes (23 minutes 42 seconds) and 120.6 CPU-minutes
(25 minutes 39 seconds); the sign-off of 2a01fac failed on a fault run that gave no value
(design notes, Latches that resolved together in the model's transient) and that of
c3a5504 on the logic bench's time-out (design notes, Sign-off over the 2-core budget). The CPU time is the machine's own count
(user, nice and system time of every core, from `/proc/stat`) over the run, with nothing else
running. Held to two cores (`taskset -c 0,1`), a clean clone of commit 438ef48, which took
79 CPU-minutes on 8 cores, took 37 minutes 56 seconds; the two-core run has not been repeated
since the sine record and the model's sine transient were added.

## Tools

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and
the Icarus co-simulation library, Icarus Verilog, Verilator (for the model's sine records),
Yosys with `read_slang`, the OpenROAD flow under `$FLOW_HOME` with OpenROAD, KLayout with the
kit's PCells, Magic and Netgen (which the sign-off command uses for the extraction), Python 3
with pytest, matplotlib, numpy and scipy, and `signoff`, the sign-off command that judges
the project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

## Running

On a fresh machine, run the main job, the ramp of the whole converter at the typical
corner, with:

    make ramp

From a fresh clone this took 13 minutes 39 seconds at commit 4689db9: about 3 minutes to
build (mostly the extraction of the drawn core), 3 minutes while `signoff` extracts the core
again for its own run, and 7 minutes of ramp. `signoff` prints nothing until the ramp is
done, and then `codes_in_order=64` with its verdict on the two ramp rows. The code read at
each sample is in `post.log` of the run folder that it names.

Run the tests and the whole sign-off, as CI does, with:

    .ci/run

`make test` runs only the unit tests and the encoder's decode test. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core into `build/gds/trafold_core.gds`, extracts it with `signoff extract`, and merges its parallel fingers into `build/extracted/trafold_core_merged.spice`, which the benches simulate |
| `make trim` | runs the trim search at 27 C typical and writes the words it finds into `trim/words.spice` |
| `make blocks` | runs the block benches of `benches/blocks/` (see its index) |
| `make crossings` | runs the shortest bench of each block at the crossing corners of `benches/crossings.toml` |
| `make layout-plot` | draws `doc/trafold_core_layout.png` from the GDS |
| `make flow` | takes the encoder through the stock OpenROAD flow in `build/flow` and prints its violations and slacks |
| `make model` | runs the real-number model at the four corners, then the encoder bench against it |
| `make window` | measures the input window that reads 0 and 63 at the four corners |
| `make sine` | runs the whole converter's 5 MHz sine record on transistors, with the model on the same sample instants, at tt and slow |
| `make input` | measures the input capacitance at three input levels, the reference currents, the IBIAS voltage and the static supply currents at the four corners |
| `make mismatch-shares` | prints each device class's share of the untrimmed transition error for mismatch samples 1 to 3 |
| `make datasheet` | makes the datasheet's plots and tables from named runs (see the datasheet's last section) |

## Interface

| Port | Direction | Domain | Function |
|---|---|---|---|
| VIN | input | analog | 0.80 to 1.30 V from a 50 ohm source |
| VREFP, VREFN | input | analog | ladder references, 1.6127 V and 0.3857 V |
| IBIAS | input | analog | 20 uA, sunk by the bench from the diode-connected PMOS |
| CLK | input | VDDD | 100 MHz sample clock, 50 % duty cycle |
| RST_N | input | VDDD | asynchronous reset of the encoder, active low |
| TRIM_OFFSET[3:0], TRIM_GAIN[3:0] | input | VDDD | static trim words, offset binary, 8 is no correction |
| DOUT[5:0] | output | VDDD | output code, registered on the rising edge of CLK |
| VDDA | supply | | 3.3 V +- 10 % |
| VDDD | supply | | 1.2 V +- 10 % |
| VSS | ground | | common ground |

Inputs from -14 LSB (0.6906 V) to 0.80 V read code 0 and inputs from 1.30 V to 78 LSB
(1.4094 V) read code 63, even with a single bubble in the fine code, as the encoder's
windows are designed. Beyond that window the code
is not defined. The datasheet gives the window measured at each corner.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and trafold_analog for the top-level wiring |
| rtl/ | trafold_encoder.sv |
| model/ | the real-number model of the converter and its sine and sweep testbench |
| benches/ | ngspice decks and the command benches that run decks and measure; blocks/ holds block-level decks |
| measure/ | transitions, DNL, INL, offset, gain, codes, settling, and the strict ngspice table and log reader |
| trim/ | the trim search and the frozen trim words |
| layout/ | the klayout.db script of the core, the finger merge of its extraction, and its picture |
| flow/ | config.mk, the SDC and the script that take the encoder through the OpenROAD flow, its report reader, and the gate-netlist converter for the power bench |
| signoff/ | trafold.toml (the converter), trafold_core.toml (the drawn core), the locked limits and the pending list |
| tests/ | unit tests, the encoder test, cases/ and faults/ |
| doc/ | datasheet.rst with its generator, plots and tables, design_review.rst, design_notes.rst and the layout picture |
