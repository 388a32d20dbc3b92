import pytest

from rqmeasure.energy import energies, parse_charge
from rqmeasure.waveform import MeasurementError


def test_known_energy_and_ratio():
    # 8 reads drawing 1.6 pC and 3.2 pC at 1.8 V
    part, whole, ratio = energies(-1.6e-12, -3.2e-12, 1.8)
    assert part == pytest.approx(0.36)
    assert whole == pytest.approx(0.72)
    assert ratio == pytest.approx(50.0)


def test_ratio_is_not_symmetric():
    assert energies(-3.2e-12, -1.6e-12, 1.8)[2] == pytest.approx(200.0)


def test_charge_of_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="no charge"):
        energies(1.6e-12, -3.2e-12, 1.8)


def test_parse_charge():
    log = "noise\ncharge              =  -1.234000e-12 from=  1.0e-07 to=  4.2e-07\n"
    assert parse_charge(log) == pytest.approx(-1.234e-12)


@pytest.mark.parametrize("log, message", [
    ("nothing measured\n", "found 0"),
    ("charge = failed\n", "unparsed"),
    ("charge = -1e-12\ncharge = -2e-12\n", "found 2"),
])
def test_garbled_charge_fails(log, message):
    with pytest.raises(MeasurementError, match=message):
        parse_charge(log)
