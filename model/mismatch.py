"""Mismatch sigmas of the read from the recorded runs of make mismatch."""

import csv
import pathlib

from rqmeasure.waveform import MeasurementError

from .split import Spread

RECORD = pathlib.Path(__file__).resolve().parent.parent / "doc" / "mismatch.csv"


def recorded(corner, bench, names, record=RECORD):
    """{name: sigma} of one bench at one corner of make mismatch (30 fixed-seed samples)."""
    record = pathlib.Path(record)
    if not record.is_file():
        raise MeasurementError(f"mismatch record {record} is missing")
    with open(record, newline="") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    found = {}
    for row in rows:
        if row.get("bench") == bench and row.get("corner") == corner and row.get("figure") in names:
            try:
                found[row["figure"]] = float(row["sigma"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{record}: unparsed sigma of {row['figure']} at {corner}") from None
    if set(found) != set(names):
        raise MeasurementError(f"{record}: no {bench} sigmas at corner {corner}")
    return found


def sigmas(corner, record=RECORD):
    """sigma of the read current (uA) and of wordline to SAE (ps) at one corner
    (readspread)."""
    found = recorded(corner, "readspread", ["i_cell_ua", "wl_sae_ps"], record)
    return found["i_cell_ua"], found["wl_sae_ps"]


def offset_sigma(corner, record=RECORD):
    """sigma of the sense amplifier's input offset (mV) at one corner (offset bench)."""
    return recorded(corner, "offset", ["offset_mv"], record)["offset_mv"]


def spread(corner, record=RECORD):
    sigma_i, sigma_t = sigmas(corner, record)
    return Spread(sigma_i, sigma_t, offset_sigma(corner, record))
