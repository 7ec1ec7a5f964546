"""Known-answer tests of the comparator's measurements: delay.ctl and headroom.ctl."""
import pytest

from ngspice_case import run


def test_delay_from_rising_input_to_rising_output():
    # an earlier falling input crossing and an earlier rising output edge must both be passed over
    figures, _ = run("comparator_delay_known.sp")
    assert figures["delay_ps"] == pytest.approx(300, abs=1)


def test_delay_without_output_edge_fails():
    figures, text = run("comparator_delay_no_edge.sp")
    assert "delay_ps" not in figures
    assert "out of interval" in text


@pytest.mark.parametrize("case, first, second", [
    ("comparator_headroom_known.sp", 158.58, 108.58),
    ("comparator_headroom_swapped.sp", 108.58, 158.58),
])
def test_tail_margin_takes_the_smaller_tail(case, first, second):
    figures, _ = run(case)
    assert figures["tail_vdsat_mv"] == pytest.approx(141.42, abs=0.1)
    assert figures["tail1_margin_mv"] == pytest.approx(first, abs=0.5)
    assert figures["tail2_margin_mv"] == pytest.approx(second, abs=0.5)
    assert figures["tail_margin_mv"] == pytest.approx(108.58, abs=0.5)


def test_tail_margin_in_weak_inversion_uses_four_thermal_voltages():
    figures, _ = run("comparator_headroom_weak.sp")
    assert figures["tail_vdsat_mv"] == pytest.approx(100, abs=0.1)
    assert figures["tail1_margin_mv"] == pytest.approx(200, abs=0.5)


def test_tail_margin_skips_times_with_the_output_high():
    figures, _ = run("comparator_headroom_masked.sp")
    assert figures["tail2_margin_mv"] == pytest.approx(208.58, abs=0.5)
    assert figures["tail_margin_mv"] == pytest.approx(158.58, abs=0.5)


@pytest.mark.parametrize("case, message", [
    ("comparator_headroom_replicas_swapped.sp", "sits no higher"),
    ("comparator_headroom_missing.sp", "invalid"),
])
def test_tail_margin_with_garbled_input_fails(case, message):
    figures, text = run(case)
    assert "tail_margin_mv" not in figures
    assert message in text
