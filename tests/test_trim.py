import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim"))
import riclock_trim as trim  # noqa: E402

CASES = Path(__file__).parent / "cases"


def run(name):
    return trim.trim(trim.CountFile(CASES / name), log=lambda line: None)


def test_known_current():
    assert trim.known_current_na() == pytest.approx(29.997, abs=1e-3)


def test_fullscale_from_count():
    # 128 cycles of 30 nA peak at 40 nA full scale read 61.1 counts
    assert trim.fullscale_na(61, 1) == pytest.approx(40.07, abs=0.01)
    assert trim.fullscale_na(489, 8) == pytest.approx(39.99, abs=0.01)


def test_nominal_die_keeps_mid_code():
    assert run("trim_nominal.txt") == 16


def test_low_current_steps_up_past_one_code():
    assert run("trim_step_up.txt") == 19


def test_high_current_steps_down_two_codes():
    assert run("trim_step_down.txt") == 12


def test_codes_clip_at_both_ends():
    assert run("trim_clip_low.txt") == 0
    assert run("trim_clip_high.txt") == 31


def test_law_rounds_to_nearest_code():
    assert trim.code_for(40.0 * 58 / 60, 16) == 18
    assert trim.code_for(40.0 * 58 / 56, 16) == 14


def test_half_step_window_both_sides():
    unit = 40.0 / 58
    assert trim.within_half_step(40.0 + 0.45 * unit, 16)
    assert trim.within_half_step(40.0 - 0.45 * unit, 16)
    assert not trim.within_half_step(40.0 + 0.55 * unit, 16)
    assert not trim.within_half_step(40.0 - 0.55 * unit, 16)


def test_missing_count_fails():
    with pytest.raises(trim.TrimError, match="no count"):
        run("trim_missing.txt")


def test_garbled_count_fails():
    with pytest.raises(trim.TrimError, match="expected"):
        run("trim_garbled.txt")


def test_non_positive_count_fails():
    with pytest.raises(trim.TrimError):
        trim.fullscale_na(0, 1)
    with pytest.raises(trim.TrimError):
        trim.fullscale_na(-12, 8)


def test_ngspice_log_is_read_strictly():
    assert trim.read_count("x\ncount_1 = 6.100000e+01\n", 0) == 61
    with pytest.raises(trim.TrimError, match="no count"):
        trim.read_count("count_2 = 61\n", 0)
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.read_count("count_1 = 6.1e+0x\n", 0)
    with pytest.raises(trim.TrimError, match="whole number"):
        trim.read_count("count_1 = 61.5\n", 0)
    with pytest.raises(trim.TrimError, match="failed"):
        trim.read_count("count_1 = 61\n meas tran t_done when v(done)=0.6 rise=1 failed!\n", 0)
    with pytest.raises(trim.TrimError, match="exit 1"):
        trim.read_count("count_1 = 61\n", 1)


def test_command_line_file_backend(tmp_path, capsys):
    assert trim.main(["file", "--counts", str(CASES / "trim_nominal.txt")]) == 0
    assert "code = 16" in capsys.readouterr().out
    assert trim.main(["file"]) == 1
    assert trim.main(["file", "--counts", str(tmp_path / "absent.txt")]) == 1
