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

This is the first cut of the whole converter on transistors. Every analog block is a
hand-written SPICE subcircuit on the kit's devices, and the encoder is synthesisable
SystemVerilog. The core is not drawn yet, so every figure below comes from the schematic.
What is not met or not built is listed in `signoff/pending`, which CI prints.

Every figure in this table comes from the schematic, in the run `signoff run
signoff/trafold.toml` that CI makes (the ramp at typical also from `make ramp`). The corners
are tt (3.3 V, 1.2 V, 27 C), slow (ss, 2.97 V, 1.08 V, 110 C, resistors and capacitors
wcs), slow_cold (as slow at 0 C) and fast (ff, 3.63 V, 1.32 V, 0 C, bcs). The trim words
are at mid-code (8 and 8) because the trim search is not built yet.

| Row | Limit | tt | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| Ramp, codes in order (whole converter, encoder in co-simulation) | 64 | 64 | 64 | 64 | 64 | met |
| Missing codes (schematic core) | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| Largest DNL (schematic core) | 0.5 LSB | 0.056 | 0.206 | 0.047 | 0.047 | met on the schematic |
| Largest INL against the ideal levels (schematic core) | 0.75 LSB | 0.110 | 0.697 | 0.083 | 0.092 | met on the schematic |
| Offset error | 1 LSB | -0.107 | -0.669 | -0.083 | -0.092 | met |
| Gain error | 1 LSB | 0.216 | 1.366 | 0.120 | 0.167 | missed at slow |
| Untrimmed transition error, RMS, worst of 30 samples | 0.2 LSB | 0.437 | | | | missed (0.194 to 0.437) |
| Settling of the 16 folding signals | 6 ns | | 29.9 | 29.9 | | missed (not settled in the 30 ns window) |
| Total power at 100 MS/s, encoder as gates | 20 mW | 14.3 | | | | met |
| Peak latch input gate, coarse comparator fully switched (project row) | 1.32 V | 1.369 | 1.357 | 1.395 | 1.359 | missed |
| Wrong comparator decisions in six cycles (project row) | 0 | 0 | 0 | 0 | 0 | met |
| SNDR at 5 MHz, model | 35 dB | | | | | not built |
| Model against transistor INL | 0.25 LSB | | | | | not built |
| Encoder bench, reset test, flow | | | | | | not built |

The linearity bench also prints figures that the plan's budgets name. The folding gain at
the crossings is 1.82 on average at tt (1.74 at its lowest), 0.94 at slow, 2.38 at
slow_cold and 2.05 at fast. The ring common mode is 0.948 V at tt, 1.059 V at slow,
1.038 V at slow_cold and 0.850 V at fast. In the mismatch run, the comparator offsets have
an RMS of 1.1 to 2.2 mV a sample at the preamplifier input, and the folder part of the
transition error alone is 0.18 to 0.43 LSB.

CPU time, from the same run: one ramp takes about 19 CPU-minutes, against the plan's 10,
and one mismatch sample about 80 CPU-seconds. The whole of `.ci/run` took 37 minutes of wall time on 8 cores (148 CPU-minutes), which
is over the 30 minutes that CI aims at. The planted ring fault's rerun of the typical ramp
takes 17 of those minutes on its own.

## Tools

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and
the Icarus co-simulation library, Icarus Verilog, Yosys with `read_slang`, Python 3 with
pytest, and `signoff`, the sign-off command that judges the project. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
stands in `signoff/pending`.

## Running

On a fresh machine, run the main job, the ramp of the whole converter at the typical
corner, with:

    make ramp

Run the tests and the whole sign-off, as CI does, with:

    .ci/run

`make test` runs only the unit tests of the measurement code and the encoder's decode test.

## Interface

| Port | Direction | Domain | Function |
|---|---|---|---|
| VIN | input | analog | 0.80 to 1.30 V from a 50 ohm source |
| VREFP, VREFN | input | analog | ladder references, 1.5154 V and 0.5241 V |
| IBIAS | input | analog | 20 uA, sunk by the bench from the diode-connected PMOS |
| CLK | input | VDDD | 100 MHz sample clock, 50 % duty cycle |
| RST_N | input | VDDD | asynchronous reset of the encoder, active low |
| TRIM_OFFSET[3:0], TRIM_GAIN[3:0] | input | VDDD | static trim words, offset binary, 8 is no correction |
| DOUT[5:0] | output | VDDD | output code, registered on the rising edge of CLK |
| VDDA | supply | | 3.3 V +- 10 % |
| VDDD | supply | | 1.2 V +- 10 % |
| VSS | ground | | common ground |

Inputs from 0.69 to 0.80 V read code 0 and inputs from 1.30 to 1.41 V read code 63.
Beyond that window the code is not defined.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and trafold_analog for the top-level wiring |
| rtl/ | trafold_encoder.sv |
| benches/ | ngspice decks and the command benches that run decks and measure; blocks/ holds block-level decks |
| measure/ | transitions, DNL, INL, offset, gain, codes, settling, and the strict ngspice table and log reader |
| trim/ | the frozen trim words |
| flow/ | the gate-netlist converter for the power bench |
| signoff/ | trafold.toml, the locked limits and the pending list |
| tests/ | unit tests, the encoder test, cases/ and faults/ |
| doc/ | design_review.rst and design_notes.rst |
