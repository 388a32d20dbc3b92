"""Trim linearity of the sense-enable timer from a timerrun log.

Run as the post script of the timerrun bench: reads the delays t_sae_code0_ps
to t_sae_code7_ps from run.log in $SIGNOFF_DIR and prints trim_dnl_lsb, the
largest distance of a step between adjacent codes from the mean step, in
mean steps, with the code step that sets it.
"""

import math
import re
import sys

from .waveform import MeasurementError, bench_log

CODES = 8
FIGURE = re.compile(r"\s*(t_sae_code(\d+)_ps)\s*=\s*(\S+)")


def read_delays(text):
    """Delay of every code in ps, from the last line that gives it."""
    delays = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        code = int(match[2])
        try:
            value = float(match[3])
        except ValueError as error:
            raise MeasurementError(f"{match[1]} is not a number: {match[3]}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{match[1]} is not finite")
        delays[code] = value
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise MeasurementError(f"no delay for code {', '.join(map(str, missing))}")
    return [delays[code] for code in range(CODES)]


def linearity(delays):
    """(dnl in mean steps, code k of the worst step k to k+1, mean step in ps)."""
    if len(delays) != CODES:
        raise MeasurementError(f"{len(delays)} delays, expected {CODES}")
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    mean = (delays[-1] - delays[0]) / (CODES - 1)
    if not mean > 0:
        raise MeasurementError(f"the delay does not rise from code 0 to code 7 (mean step {mean:.3g} ps)")
    worst = max(range(len(steps)), key=lambda k: abs(steps[k] - mean))
    return abs(steps[worst] - mean) / mean, worst, mean


def report(text):
    dnl, worst, mean = linearity(read_delays(text))
    return [f"trim_dnl_lsb = {dnl:.4f}",
            f"trim_dnl_step = {worst}",
            f"trim_mean_step_ps = {mean:.3f}"]


def main(argv):
    print("\n".join(report(bench_log(argv[0] if argv else None))))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"trim_dnl: {error}")
