"""Sense-line split and read failure probability.

The selected cell discharges its side of the sense line with its read current
from the wordline rising to sense enable, so

    split = I_cell * t_dev / C_sense

with t_dev the development time at the applied code: from the wordline turning
the cell on (its read current at half its value) to SAE, less the lag of the
sense line behind the bitline through the read mux. A bit is read wrong
when its split falls short of the sense amplifier's input offset. Split and
offset are taken as normal, the split's sigma from the cell-current sigma and
the wordline-to-SAE sigma:

    sigma_split^2 = (sigma_I * t_dev / C)^2 + (I_cell * sigma_t / C)^2
    p_bit = Phi(-split / sqrt(sigma_split^2 + sigma_offset^2))

A read of one word fails when any of its 8 bits does, and the macro when any
of its 256 cells does on its read.
"""

import dataclasses
import math

BITS = 8
CELLS = 256


@dataclasses.dataclass
class ReadPath:
    i_cell_ua: float
    c_sense_ff: float
    t_dev_ps: float


@dataclasses.dataclass
class Spread:
    i_cell_ua: float
    t_dev_ps: float
    offset_mv: float


def development_ps(cell_to_sae_ps, lag_ps):
    """Development time from the cell's turn-on to SAE, less the read mux's lag."""
    return cell_to_sae_ps - lag_ps


def split_mv(path):
    """Split at sense enable; uA * ps / fF is mV."""
    if path.c_sense_ff <= 0:
        raise ValueError("sense-node capacitance must be positive")
    return path.i_cell_ua * path.t_dev_ps / path.c_sense_ff


def split_sigma_mv(path, spread):
    from_current = spread.i_cell_ua * path.t_dev_ps / path.c_sense_ff
    from_timing = path.i_cell_ua * spread.t_dev_ps / path.c_sense_ff
    return math.hypot(from_current, from_timing)


def log10_normal_tail(z):
    """log10 of Phi(-z), also far out in the tail where Phi itself underflows."""
    if z < 30:
        return math.log10(0.5 * math.erfc(z / math.sqrt(2)))
    # asymptotic series of the Mills ratio
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log1p(-1 / z**2 + 3 / z**4)) / math.log(10)


def log10_bit_failure(path, spread):
    sigma = math.hypot(split_sigma_mv(path, spread), spread.offset_mv)
    if sigma <= 0:
        raise ValueError("the spread of split and offset must be positive")
    return log10_normal_tail(split_mv(path) / sigma)


def log10_any_of(log10_p, count):
    """log10 of the probability that at least one of count independent events occurs."""
    p = 10.0 ** log10_p
    if p > 1e-12:
        return math.log10(-math.expm1(count * math.log1p(-p)))
    return log10_p + math.log10(count)


def log10_read_failure(path, spread):
    return log10_any_of(log10_bit_failure(path, spread), BITS)


def log10_macro_failure(path, spread):
    return log10_any_of(log10_bit_failure(path, spread), CELLS)
