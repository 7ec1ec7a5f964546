"""Known-answer tests of the measurements made by the benches of the drawn leaves."""
import pytest

from ngspice_case import run


def test_idle_gain_at_the_first_rising_drop():
    # the second crossing, at twice the slope, must be passed over
    figures, _ = run("leaf_idle_gain_known.sp")
    assert figures["idle_level"] == pytest.approx(0.45, abs=1e-3)
    assert figures["idle_gain"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("case", ["leaf_idle_gain_rising.sp", "leaf_idle_gain_missing.sp"])
def test_idle_gain_without_a_rising_drop_fails(case):
    figures, text = run(case)
    assert "idle_gain" not in figures
    assert "failed" in text


def test_zin_of_a_plain_resistor_behind_the_series_resistor():
    figures, _ = run("leaf_zin_flat.sp")
    assert figures["zin_max_ohm"] == pytest.approx(20.0, abs=0.01)


def test_zin_takes_the_largest_value_inside_the_band_only():
    # the 205 ohm peak at 3 GHz lies above the 500 MHz end of the band
    figures, _ = run("leaf_zin_known.sp")
    assert figures["zin_max_ohm"] == pytest.approx(35.05, abs=0.3)


def test_zin_without_the_source_side_fails():
    figures, text = run("leaf_zin_missing.sp")
    assert "zin_max_ohm" not in figures
    assert "failed" in text


@pytest.mark.parametrize("case", ["leaf_zin_peak_low.sp", "leaf_zin_peak_high.sp"])
def test_zin_takes_the_larger_peak_in_either_order(case):
    # the 40 ohm tank and the 15 ohm tank swap frequencies between the two decks
    figures, _ = run(case)
    assert figures["zin_max_ohm"] == pytest.approx(42.0, abs=0.2)
