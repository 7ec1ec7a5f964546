"""Known-answer tests of the count-rate and supply-step measurements in benches/measure."""
import pytest

from ngspice_case import CASES, ROOT, run


def rate_deck(path, out, vth, sig, first=1):
    """Two events at 50 ns and 100 ns, with the output, vth and sig given as PWL points."""
    path.write_text("\n".join([
        "rate: output edges, vth and sig with known answers",
        f"vout out 0 pwl({out})",
        "rout out 0 1k",
        f"vvth vth 0 pwl({vth})",
        "rvth vth 0 1k",
        f"vsig sig 0 pwl({sig})",
        "rsig sig 0 1k",
        ".control",
        "tran 10p 140n 0 50p",
        "let rate_wave = v(out)",
        "let rate_level = 0.5",
        "let rate_t1 = 50n",
        "let rate_t2 = 100n",
        f"let rate_first = {first}",
        "let rate_vth = v(vth)",
        "let rate_sig = v(sig)",
        "let rate_idle_from = 30n",
        "let rate_idle_to = 49n",
        ".endc",
        f".include {ROOT / 'benches' / 'measure' / 'rate.ctl'}",
        ".control",
        "let rate_delay_ps = rate_delay*1e12",
        "let rate_vth_mv = rate_vth_move*1e3",
        "let rate_sig_mv = rate_sig_move*1e3",
        'echo "rate_errors = $&rate_errors"',
        'echo "delay_ps = $&rate_delay_ps"',
        'echo "vth_mv = $&rate_vth_mv"',
        'echo "sig_mv = $&rate_sig_mv"',
        ".endc",
        ".end", ""]))
    return run(path)


FLAT_VTH = "0 1.0 140n 1.0"
FLAT_SIG = "0 0.96 140n 0.96"
PAIR = "0 0 52n 0 52.1n 1 60n 1 60.1n 0 100.3n 0 100.5n 1 110n 1 110.1n 0 140n 0"


def test_pair_of_events_known():
    figures, _ = run(CASES / "rate_known.sp")
    assert figures["rate_errors"] == 0
    assert figures["delay_ps"] == pytest.approx(400, abs=1)
    assert figures["vth_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["sig_mv"] == pytest.approx(-5.0, abs=0.05)


def test_signs_of_vth_and_sig_follow_the_waveforms(tmp_path):
    figures, _ = rate_deck(tmp_path / "rate.sp", PAIR, "0 1.0 49n 1.0 90n 0.998 140n 0.998",
                           "0 0.96 49n 0.96 90n 0.964 140n 0.964")
    assert figures["vth_mv"] == pytest.approx(-2.0, abs=0.05)
    assert figures["sig_mv"] == pytest.approx(4.0, abs=0.05)


def test_later_edge_gives_longer_delay(tmp_path):
    late = PAIR.replace("100.3n 0 100.5n 1", "100.7n 0 100.9n 1")
    figures, _ = rate_deck(tmp_path / "rate.sp", late, FLAT_VTH, FLAT_SIG)
    assert figures["delay_ps"] == pytest.approx(800, abs=1)


def test_glitch_before_and_second_edge_after_are_errors(tmp_path):
    out = ("0 0 20n 0 20.1n 0.7 21n 0.7 21.1n 0 52n 0 52.1n 1 60n 1 60.1n 0 "
           "100.3n 0 100.5n 1 110n 1 110.1n 0 120n 0 120.1n 1 125n 1 125.1n 0 140n 0")
    figures, _ = rate_deck(tmp_path / "rate.sp", out, FLAT_VTH, FLAT_SIG)
    assert figures["rate_errors"] == 2


def test_lone_event_expects_no_edge_between(tmp_path):
    lone = "0 0 100.3n 0 100.5n 1 110n 1 110.1n 0 140n 0"
    figures, _ = rate_deck(tmp_path / "rate.sp", lone, FLAT_VTH, FLAT_SIG, first=0)
    assert figures["rate_errors"] == 0
    figures, _ = rate_deck(tmp_path / "rate.sp", PAIR, FLAT_VTH, FLAT_SIG, first=0)
    assert figures["rate_errors"] == 1


def test_missing_edge_after_the_second_event_shows(tmp_path):
    out = "0 0 52n 0 52.1n 1 60n 1 60.1n 0 140n 0"
    figures, text = rate_deck(tmp_path / "rate.sp", out, FLAT_VTH, FLAT_SIG)
    assert figures["rate_errors"] == 1
    # the delay keeps its absurd start value of 1 s
    assert figures["delay_ps"] > 1e11
    assert "rate_delay" in text and "failed" in text.lower()


def test_waveform_never_set_fails():
    figures, text = run(CASES / "rate_missing.sp")
    assert "rate_errors" not in figures
    assert "Error" in text


@pytest.mark.parametrize("case, rise, fall, larger", [
    ("threshold_follow_known.sp", 1.5, 0.7, 1.5),
    ("threshold_follow_fall.sp", 0.5, 2.0, 2.0),
])
def test_follow_departures_either_sign(case, rise, fall, larger):
    figures, _ = run(CASES / case)
    assert figures["rise_mv"] == pytest.approx(rise, abs=0.02)
    assert figures["fall_mv"] == pytest.approx(fall, abs=0.02)
    assert figures["change_mv"] == pytest.approx(larger, abs=0.02)
    assert figures["end_mv"] == pytest.approx(0.2, abs=0.02)


def test_follow_window_past_the_run_shows():
    figures, text = run(CASES / "threshold_follow_short.sp")
    assert figures["change_mv"] > 1e5
    assert figures["end_mv"] > 1e5
    assert "after the transient" in text


def test_window_delays_known():
    figures, _ = run(CASES / "threshold_window_known.sp")
    assert figures["rise_ps"] == pytest.approx(200, abs=2)
    assert figures["stretch_ns"] == pytest.approx(12, abs=0.02)
    assert figures["timeout_ns"] == pytest.approx(150, abs=0.1)


def test_window_without_timeout_shows():
    figures, text = run(CASES / "threshold_window_stuck.sp")
    assert figures["timeout_ns"] > 1e8
    assert "window_timeout" in text and "failed" in text
