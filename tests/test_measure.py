"""Known-answer tests of the measurements that the benches include from benches/measure."""
import math
import pathlib
import tempfile

import pytest

from ngspice_case import ROOT, run


def test_edges_counted_per_window():
    figures, _ = run("edges_known.sp")
    # the 0.4 V bump before 10 ns stays under the 0.5 V level and is no edge
    assert figures["edges_before"] == 0
    assert figures["edges_first"] == 1
    assert figures["edges_second"] == 2
    assert figures["edge_errors"] == 1


def test_edges_without_waveform_fail():
    figures, text = run("edges_missing.sp")
    assert "edge_errors" not in figures
    assert "Error" in text


def test_return_ratio_of_single_pole_loop():
    figures, _ = run("tian_known.sp")
    assert figures["t_low"] == pytest.approx(100, rel=0.01)
    assert figures["crossover_mhz"] == pytest.approx(100, rel=0.03)
    assert figures["margin_deg"] == pytest.approx(90.6, abs=1.0)


def test_positive_loop_has_negative_return_ratio():
    figures, _ = run("tian_positive.sp")
    assert figures["gain_max"] == pytest.approx(0.5, rel=0.01)
    assert figures["t_real"] == pytest.approx(-0.5, rel=0.01)


@pytest.mark.parametrize("case, first, second", [
    ("slopes_known.sp", 1.0, 4.0),
    ("slopes_swapped.sp", 4.0, 1.0),
])
def test_noise_over_slope_and_larger_pick(case, first, second):
    figures, _ = run(case)
    assert figures["jitter_first_ps"] == pytest.approx(first, rel=0.02)
    assert figures["jitter_second_ps"] == pytest.approx(second, rel=0.02)
    assert figures["larger_ps"] == pytest.approx(4.0, rel=0.02)


def test_ramp_without_crossing_fails():
    figures, text = run("slopes_no_crossing.sp")
    assert "jitter_second_ps" not in figures
    assert "out of interval" in text


def code_deck(path, errors_mv, last="4.95u"):
    """A staircase of the 16 codes over a 0.25 V drop, 300 ns a code, with errors added."""
    points = []
    for code in range(16):
        level = (40 + 10 * code + errors_mv.get(code, 0)) * 1e-3
        start = code * 300
        points.append(f"{start + 1 if code else 0}n {level:.4f}")
        points.append(f"{start + 299}n {level:.4f}")
    points.append(f"5000n {(190 + errors_mv.get(15, 0)) * 1e-3:.4f}")
    path.write_text("\n".join([
        "codes: a staircase of thresholds with known errors",
        f"vabove above 0 pwl({' '.join(points)})",
        "rabove above 0 1k",
        "vdrop drop 0 0.25",
        ".control",
        "tran 1n 5u 0 1n",
        "let code_above = v(above)",
        "let code_drop = v(drop)",
        "let code_period = 300n",
        f"let code_last = {last}",
        ".endc",
        f".include {ROOT / 'benches' / 'measure' / 'codes.ctl'}",
        ".control",
        'echo "code_error_max_mv = $&code_error_max_mv"',
        'echo "code_step_min_mv = $&code_step_min_mv"',
        ".endc",
        ".end", ""]))
    return path


def run_deck_errors(errors_mv):
    with tempfile.TemporaryDirectory() as folder:
        return run(code_deck(pathlib.Path(folder) / "codes.sp", errors_mv))


@pytest.mark.parametrize("errors_mv", [{3: 1, 10: 3}, {3: 3, 10: 1}])
def test_code_errors_worst_in_either_order(tmp_path, errors_mv):
    figures, _ = run(code_deck(tmp_path / "codes.sp", errors_mv))
    assert figures["code_error_max_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["code_step_min_mv"] == pytest.approx(7.0, abs=0.05)


def test_swapped_code_bits_show():
    # code 1 and code 8 exchanged, as with code0 and code3 swapped in the tree
    figures, _ = run_deck_errors({1: 70, 8: -70})
    assert figures["code_error_max_mv"] == pytest.approx(70.0, abs=0.05)
    assert figures["code_step_min_mv"] < 0


def test_code_sample_outside_the_run_fails(tmp_path):
    # the last sample falls after the end of the transient, so its measure finds nothing
    figures, text = run(code_deck(tmp_path / "codes.sp", {}, last="6u"))
    assert figures["code_error_max_mv"] > 1e5
    assert "out of interval" in text


@pytest.mark.parametrize("case, count", [
    ("crossings_three_pole.sp", 1),
    ("crossings_one_pole.sp", 0),
    ("crossings_quiet.sp", 0),
])
def test_unstable_crossings_counted(case, count):
    figures, _ = run(case)
    assert figures["crossings_count"] == count


def test_crossings_without_return_ratio_fail():
    figures, text = run("crossings_missing.sp")
    assert "crossings_count" not in figures
    assert "Error" in text


def test_positive_loop_real_part_in_band():
    figures, _ = run("positive_band.sp")
    # the larger peak at 20 GHz lies outside the band and must not be picked
    assert figures["positive_real"] == pytest.approx(0.2, abs=0.005)


def test_negative_loop_reads_negative():
    figures, _ = run("positive_negative_feedback.sp")
    assert figures["positive_real"] == pytest.approx(-0.4, abs=1e-6)


def test_positive_loop_sweep_short_of_band_fails():
    _, text = run("positive_short_sweep.sp")
    assert "out of interval" in text or "failed" in text.lower()


def test_margin_of_two_pole_loop():
    figures, _ = run("margin_two_pole.sp")
    # |T| = 1 where 100 / (|1 + jx| |1 + jx/100|) = 1, x in MHz
    x = 78.64
    assert figures["crossover_mhz"] == pytest.approx(x, rel=0.01)
    phase = -math.degrees(math.atan(x)) - math.degrees(math.atan(x / 100))
    assert figures["margin_deg"] == pytest.approx(180 + phase, abs=0.5)


def test_margin_past_minus_180_fails():
    # the wrapped phase would read +170 deg there, a margin of 350 deg; unwrapped it is -190 deg
    figures, text = run("margin_past_180.sp")
    assert figures["margin_deg"] == pytest.approx(-10, abs=1.0)
    assert "past -180" in text


def test_margin_above_0_fails():
    # three right-half-plane poles: the unwrapped phase rises to +190 deg at the crossover, a
    # margin of 370 deg that a wrap back by 360 would read as a passing 10 deg
    figures, text = run("margin_above_0.sp")
    assert figures["margin_deg"] == pytest.approx(-190, abs=1.0)
    assert "above 0 deg" in text


def test_train_windows():
    figures, _ = run("train_known.sp")
    assert [figures[f"edges_{k}"] for k in range(3)] == [0, 1, 2]
    assert figures["train_errors"] == 1
    assert figures["delay_1_ns"] == pytest.approx(2.005, abs=0.002)
    assert figures["delay_2_ns"] == pytest.approx(1.005, abs=0.002)
    assert figures["idle_1_mv"] == pytest.approx(40, abs=0.1)
    assert figures["idle_2_mv"] == pytest.approx(30, abs=0.1)
    # the dip to -10 mV while out is high is no recovery; the later dips are
    assert figures["recovery_0_mv"] == pytest.approx(40, abs=0.1)
    assert figures["recovery_1_mv"] == pytest.approx(25, abs=0.1)
    assert figures["recovery_2_mv"] == pytest.approx(5, abs=0.1)


@pytest.mark.parametrize("case, message", [
    ("train_missing.sp", "train_wave"),
    ("train_short.sp", "shorter than the train"),
])
def test_train_bad_input_fails(case, message):
    figures, text = run(case)
    assert "train_errors" not in figures
    assert message in text


@pytest.mark.parametrize("case, index", [
    ("distance_below_last.sp", 2),
    ("distance_below_first.sp", 1),
])
def test_distance_picks_largest_either_side_either_order(case, index):
    figures, _ = run(case)
    assert figures["distance_mv"] == pytest.approx(11, abs=1e-6)
    assert figures["distance_at"] == index


def test_distance_without_reference_fails():
    figures, text = run("distance_missing.sp")
    assert "distance_max" not in figures
    assert "Error" in text


def test_halving_brackets_threshold():
    figures, _ = run("halving_known.sp")
    assert figures["halving_low"] < 23.7 < figures["halving_high"]
    assert figures["halving_high"] - figures["halving_low"] == pytest.approx(80 / 1024, abs=1e-3)


def test_halving_outside_interval_fails():
    figures, text = run("halving_outside.sp")
    assert "halving_high" not in figures
    assert "outside the search's interval" in text


def test_staircase_largest_below_first_fired():
    figures, _ = run("staircase_known.sp")
    assert figures["largest_middle"] == 3
    assert figures["largest_first"] == 0
    assert figures["largest_none"] == 6


def test_staircase_not_rising_fails():
    figures, text = run("staircase_falling.sp")
    assert "staircase_largest" not in figures
    assert "do not rise" in text


def test_phases_worst_of_sampled_sinusoid():
    figures, _ = run("phases_known.sp")
    # 2 + 5 sin(phase + 30 deg) peaks at 7, above its largest sample
    assert figures["worst_shifted"] == pytest.approx(7, abs=1e-4)
    assert figures["worst_negative"] == pytest.approx(7, abs=1e-4)
    assert figures["sampled"] < 7


def test_phases_need_four_samples():
    figures, text = run("phases_three.sp")
    assert "phases_worst" not in figures
    assert "four samples" in text
