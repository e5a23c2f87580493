import json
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


def recorded(counts, readings):
    def convert(code, periods):
        readings.append((code, periods))
        return counts(code, periods)
    return convert


@pytest.mark.parametrize("case, wanted", [("trim_code17.txt", 17), ("trim_code15.txt", 15)])
def test_one_code_from_the_reading_is_taken_without_a_third(case, wanted):
    readings = []
    convert = recorded(trim.CountFile(CASES / case), readings)
    assert trim.trim(convert, log=lambda line: None) == wanted
    assert readings == [(16, 1), (16, 8)]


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


def test_counts_must_be_whole():
    assert trim.whole_count(61.002) == 61
    with pytest.raises(trim.TrimError, match="whole number"):
        trim.whole_count(61.5)


def test_die_of_51_units_goes_on_from_code_7_to_code_9():
    readings = []
    convert = recorded(trim.CountFile(CASES / "trim_code9.txt"), readings)
    lines = []
    assert trim.trim(convert, log=lines.append) == 9
    assert readings == [(16, 1), (7, 8), (9, 8)]
    assert lines[1] == "reading code 7 N 8 count 509 ifs_na 38.418 residue_pct 0.34"
    assert lines[-1] == "code = 9"


def test_die_of_51_units_without_the_code_9_count_fails():
    counts = trim.CountFile(CASES / "trim_code9.txt")
    del counts.counts[(9, 8)]
    with pytest.raises(trim.TrimError, match="no count for code 9"):
        trim.trim(counts, log=lambda line: None)


def test_schedule_of_one_session():
    schedule = trim.Schedule(3)
    assert schedule.windows == [(129, 257, 1), (385, 1409, 8), (1537, 2561, 8)]
    assert schedule.edge(1) == pytest.approx(1.390625e-6, abs=1e-12)
    assert schedule.edge(129) == pytest.approx(101.390625e-6, abs=1e-12)
    # start is sampled by the 12th edge, 117 edges before the window opens
    assert schedule.arm(0) == pytest.approx(schedule.edge(11) + trim.PERIOD_S / 2, abs=1e-12)
    assert schedule.arm(1) == pytest.approx(schedule.edge(267) + trim.PERIOD_S / 2, abs=1e-12)
    assert (schedule.stop(1) - trim.WAKE_S) / trim.PERIOD_S == pytest.approx(1408.75)


def test_periods_pins_step_to_n_8_with_the_second_start():
    start, bit0, bit1, bit2 = trim.Schedule(2).sources()
    arm = trim.Schedule(2).arm(1)
    steps = f"pwl(0 0 {arm:.9e} 0 {arm + 2e-9:.9e} {{vdd}})"
    assert bit0 == f"vperiods0 periods0_src 0 {steps}"
    assert bit1 == f"vperiods1 periods1_src 0 {steps}"
    assert bit2 == "vperiods2 periods2_src 0 0"
    assert start.count("{vdd}") == 4


def session(tmp_path, monkeypatch, counts="trim_code9.txt", fault=None):
    """An ngspice session on the fake simulator, in a project root of its own."""
    root = tmp_path / "root"
    (root / "build/rtl").mkdir(parents=True)
    (root / "build/rtl/riclock_cosim.vvp").write_text("")
    (root / "benches").mkdir()
    (root / "benches/conversion.ctl").write_text("option noinit reltol=1e-3\n")
    (tmp_path / "header.spice").write_text(".temp 70\n.param vdd=1.08\n")
    (tmp_path / "config.json").write_text(json.dumps({"counts": str(CASES / counts), "fault": fault or {}}))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    program = (sys.executable, str(Path(__file__).parent / "fake_ngspice.py"), str(tmp_path / "config.json"))
    return trim.Ngspice(root, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", program=program)


def test_session_drives_one_wake_through_three_readings(tmp_path, monkeypatch):
    converter = session(tmp_path, monkeypatch)
    try:
        assert trim.trim(converter, log=lambda line: None) == 9
    finally:
        converter.close()
    assert converter.readings == 3
    assert converter.cycles == pytest.approx(2560.75, abs=0.01)
    assert converter.tran_seconds == 1.0
    header = (tmp_path / "trim_header.spice").read_text()
    assert ".temp 27" in header and ".param vdd=1.2" in header
    log = (tmp_path / "trim_session.log").read_text()
    assert log.count("-> tran ") == 1 and log.count("-> resume") == 3
    # code 7 is 00111 and code 9 is 01001
    assert "alter vtrim2 dc = 1.2" in log and "alter vtrim3 dc = 1.2" in log
    assert "stop when time > 2.015859375e-04" in log


@pytest.mark.parametrize("setting, message", [
    ({"fault": {"timestep": 2}}, "Timestep too small"),
    ({"fault": {"exit": 1}}, "ngspice ended"),
    ({"fault": {"chatter": 2}}, "more than 5000 lines"),
    ({"fault": {"short": 1}}, "stopped at"),
    ({"fault": {"late": 2}}, "done of reading 2"),
    ({"fault": {"stuck_pin": 3}}, "trim pin 3"),
    ({"counts": "trim_garbled.txt"}, "not a number"),
    ({"counts": "trim_missing.txt"}, "failed!"),
])
def test_session_faults_fail_the_trim(tmp_path, monkeypatch, setting, message):
    converter = session(tmp_path, monkeypatch, **setting)
    try:
        with pytest.raises(trim.TrimError, match=message):
            trim.trim(converter, log=lambda line: None)
    finally:
        converter.close()


def test_session_refuses_an_unplanned_reading(tmp_path, monkeypatch):
    converter = session(tmp_path, monkeypatch)
    try:
        with pytest.raises(trim.TrimError, match="planned at N = 1"):
            converter(16, 8)
    finally:
        converter.close()


def test_ngspice_backend_needs_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main(["ngspice"]) == 1


def test_command_line_file_backend(tmp_path, capsys):
    assert trim.main(["file", "--counts", str(CASES / "trim_nominal.txt")]) == 0
    assert "code = 16" in capsys.readouterr().out
    assert trim.main(["file"]) == 1
    assert trim.main(["file", "--counts", str(tmp_path / "absent.txt")]) == 1


def test_model_count_read():
    assert trim.read_model_count("count_1 = 488\nswing_mv_1 = 12.0\nconversions = 1\n") == 488
    assert trim.read_model_count("count_1 = -12\nconversions = 1\n") == -12


@pytest.mark.parametrize("text, status, message", [
    ("count_1 = 48.5\n", 0, "no count"),
    ("swing_mv_1 = 12.0\n", 0, "no count"),
    ("FATAL: riclock_model: p.txt holds 18 of the 19 parameters\n", 0, "failed"),
    ("count_1 = 488\n", 1, "failed"),
])
def test_model_count_failures(text, status, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.read_model_count(text, status)


ROOT = Path(__file__).resolve().parents[1]


def test_model_trim_of_ideal_die_keeps_mid_code(tmp_path):
    assert trim.trim(trim.Model(ROOT, CASES / "model_nominal.txt", tmp_path), log=lambda line: None) == 16


def test_model_trim_of_half_fullscale_die_clips_at_the_top(tmp_path):
    assert trim.trim(trim.Model(ROOT, CASES / "model_half_fullscale.txt", tmp_path), log=lambda line: None) == 31


def test_model_needs_its_parameter_file(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.Model(ROOT, tmp_path / "absent.txt", tmp_path)
