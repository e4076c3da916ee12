#!/usr/bin/env python3
"""Sine record of the whole converter, and the model at the same instants"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.model import AMPLITUDE, CENTRE, RATE, build_model, cpu_seconds, model_parameters, run_model  # noqa: E402
from benches.wiring import DONE, frozen_words, header_lines  # noqa: E402
from measure import CODES, FIRST_LEVEL, LSB  # noqa: E402
from measure.codes import sample_codes  # noqa: E402
from measure.spectrum import coherent_bin, read_codes, sndr_db  # noqa: E402
from measure.table import BadInput, check_log, read_table  # noqa: E402

SAMPLES = 128
FREQUENCY = 5e6
PERIOD = 10e-9
# The model testbench writes its first code for the decision at 10 WARMUP - 5 ns, and each
# code is read at the falling edge 15 ns after its decision, in both simulations.
WARMUP = 3
FIRST_DECISION = 10e-9 * WARMUP - 5e-9
READ_DELAY = 15e-9
STOP = FIRST_DECISION + (SAMPLES - 1) * PERIOD + READ_DELAY + 1e-9
ENCODER = ROOT / "build" / "cosim" / "trafold_encoder.vvp"
COSIM = "encoder.vvp"
BITS = [f"v(dout{bit})" for bit in range(5, -1, -1)]
PORTS = ("VIN VREFP VREFN IBIAS CLK TRIM_OFFSET0 TRIM_OFFSET1 TRIM_OFFSET2 TRIM_OFFSET3 TRIM_GAIN0 TRIM_GAIN1 "
         "TRIM_GAIN2 TRIM_GAIN3 " + " ".join(f"FINE{n}" for n in range(16)) + " COARSE0 COARSE1 COARSE2 VDDA VDDD 0")
LATCHES = ["COARSE2", "COARSE1", "COARSE0"] + [f"FINE{n}" for n in range(15, -1, -1)]


def record_frequency():
    """The coherent frequency nearest FREQUENCY for SAMPLES samples, and its bin."""
    cycles = coherent_bin(FREQUENCY, RATE, SAMPLES)
    return cycles * RATE / SAMPLES, cycles


def record_deck(words, frequency, folder):
    """The whole converter on transistors with the encoder in Icarus, fed the sine through 50 ohm.

    ngspice lowercases the co-simulation's path, so the encoder is copied into the run folder
    under a lowercase name and named relative to it, as signoff does for a deck bench."""
    if not ENCODER.is_file():
        raise BadInput(f"{ENCODER} does not exist; run make first")
    shutil.copyfile(ENCODER, folder / COSIM)
    digital = " ".join(f"d{latch.lower()}" for latch in LATCHES)
    lines = ["* Trafold sine record, whole converter with the encoder", *header_lines()[:3], ".option klu",
             f'.include "{ROOT}/cells/trafold_analog.spice"',
             f".param trim_offset_word={words[0]}", f".param trim_gain_word={words[1]}",
             f"vinput vin_src 0 sin({CENTRE} {AMPLITUDE} {frequency:.9e} 0 0 0)", "rinput vin_src VIN 50",
             "vreset reset_src 0 pwl(0 0 3n 0 3.1n {vddd})", "rreset reset_src RST_N 1k",
             f"xconverter {PORTS} trafold_analog"]

    # encoder in Icarus, as in the ramp
    lines += [f"abridge_in [CLK RST_N {' '.join(LATCHES)}] [dclk drst {digital}] to_logic",
              ".model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p",
              f"aencoder [dclk drst {digital}] [dd5 dd4 dd3 dd2 dd1 dd0] encoder",
              f'.model encoder d_cosim simulation="ivlng" sim_args=["./{COSIM}"] delay=1p',
              "abridge_out [dd5 dd4 dd3 dd2 dd1 dd0] [DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0] to_level",
              ".model to_level dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p"]
    lines += [f"cload_{latch.lower()} {latch} 0 3f" for latch in LATCHES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "save " + " ".join(BITS), f"tran 0.5n {STOP:.6e}", "wrdata sine_codes.txt " + " ".join(BITS),
              "rusage time", f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines)


def decision_instants():
    return [FIRST_DECISION + j * PERIOD for j in range(SAMPLES)]


def ideal_codes(frequency):
    """An ideal 6-bit quantizer's codes of the source at the decision instants."""
    codes = []
    for instant in decision_instants():
        level = CENTRE + AMPLITUDE * math.sin(2 * math.pi * frequency * instant)
        codes.append(min(CODES - 1, max(0, math.floor((level - FIRST_LEVEL) / LSB))))
    return codes


def transistor_codes(folder):
    check_log(folder / "record.log", DONE)
    data = read_table(folder / "sine_codes.txt", BITS, end=STOP)
    times = data[next(iter(data))]
    instants = [instant + READ_DELAY for instant in decision_instants()]
    return sample_codes(times, [data[bit] for bit in BITS], instants, 1.2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    frequency, cycles = record_frequency()
    print(f"sine: {SAMPLES} samples of {frequency / 1e6:.5f} MHz at corner {corner}", flush=True)
    record = None
    try:
        # Start the transistor record, and make the model's parameters while it runs
        (folder / "record.sp").write_text(record_deck(frozen_words(), frequency, folder))
        print("sine: running the whole converter in ngspice", flush=True)
        with open(folder / "record.log", "w") as log:
            record = subprocess.Popen(["ngspice", "-b", "record.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        model_parameters(folder, corner, None)
        binary = build_model(folder)
        path = run_model(binary, folder, "model_record", ["+mode=sine", f"+frequency={frequency:.9e}",
                                                          f"+amplitude={AMPLITUDE}", f"+centre={CENTRE}",
                                                          f"+samples={SAMPLES}", f"+warmup={WARMUP}"])
        model = read_codes(path, SAMPLES)

        print("sine: waiting for the transistor record", flush=True)
        if record.wait() != 0:
            raise BadInput(f"{folder / 'record.log'}: ngspice exited with {record.returncode}")
        transistor = transistor_codes(folder)
        ideal = ideal_codes(frequency)
        figures = {name: sndr_db(codes, cycles) for name, codes in
                   (("sndr_db", transistor), ("model_sndr_db", model), ("ideal_sndr_db", ideal))}
    except BadInput as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    finally:
        if record is not None and record.poll() is None:
            record.kill()

    differing = [abs(a - b) for a, b in zip(transistor, model) if a != b]
    print("sine: transistor codes " + " ".join(map(str, transistor)))
    print("sine: model codes      " + " ".join(map(str, model)))
    print(f"sine: {len(differing)} of {SAMPLES} codes differ, by at most {max(differing, default=0)} LSB")
    print(f"sine: the ideal quantizer at the same instants gives {figures['ideal_sndr_db']:.4f} dB")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"model_difference_db = {abs(figures['model_sndr_db'] - figures['sndr_db']):.4f}")
    print(f"codes_differing = {len(differing)}")
    print(f"sine: {cpu_seconds():.1f} CPU-seconds in this run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
