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
 VREFP --- reference ladder (rppd, taps -24..84 LSB, offset and gain trim legs) --- VREFN
             | 28 folder taps, coarse taps 12, 32, 52
 VIN ------> core: 4 folders x 7 hv PMOS pairs -> rppd loads + closed 32-segment ring
             |                                   -> 16 folding signals R(n) - R(n+16)
 IBIAS ----> bias (cascoded PMOS mirror) -> VBP, VBPC to 28 folder and 19 preamplifier tails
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

RESULTS_TABLE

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
