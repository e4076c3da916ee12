"""Figures of the Trafold benches, from ngspice output."""

LSB = 0.5 / 64
FIRST_LEVEL = 0.80
CODES = 64
