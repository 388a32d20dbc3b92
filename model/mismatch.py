"""Cell-current and wordline-to-SAE sigmas from the recorded mismatch runs."""

import csv
import pathlib

from rqmeasure.waveform import MeasurementError

from .split import Spread

RECORD = pathlib.Path(__file__).resolve().parent.parent / "doc" / "mismatch.csv"


def sigmas(corner, record=RECORD):
    """sigma of the read current (uA) and of wordline to SAE (ps) at one corner
    of make mismatch (readspread, 30 fixed-seed samples)."""
    record = pathlib.Path(record)
    if not record.is_file():
        raise MeasurementError(f"mismatch record {record} is missing")
    with open(record, newline="") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    found = {}
    for row in rows:
        if row.get("bench") == "readspread" and row.get("corner") == corner \
                and row.get("figure") in ("i_cell_ua", "wl_sae_ps"):
            try:
                found[row["figure"]] = float(row["sigma"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{record}: unparsed sigma of {row['figure']} at {corner}") from None
    if set(found) != {"i_cell_ua", "wl_sae_ps"}:
        raise MeasurementError(f"{record}: no readspread sigmas at corner {corner}")
    return found["i_cell_ua"], found["wl_sae_ps"]


def spread(corner, offset_sigma_mv, record=RECORD):
    sigma_i, sigma_t = sigmas(corner, record)
    return Spread(sigma_i, sigma_t, offset_sigma_mv)
