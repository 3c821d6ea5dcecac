# ============================================================================
# test_times.py   time lines of the flow and of the planted faults
# ============================================================================

import json
import os
import sys

import pytest

from clinch import times

BURN = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"]


# ----------------------------------------------------------------------------
# One timed command
# ----------------------------------------------------------------------------

def test_timed_counts_the_cpu_of_a_child_and_appends_its_line(tmp_path, capsys):
    record = tmp_path / "times.txt"
    assert times.timed("burn", BURN, record) == 0
    assert times.timed("sleep", [sys.executable, "-c", "import time; time.sleep(0.3)"], record) == 0
    burn, sleep = times.read_record(record)
    assert burn["name"] == "burn" and 0.25 <= burn["cpu"] <= 1.0 and burn["wall"] >= 0.25
    assert sleep["wall"] >= 0.3 and sleep["cpu"] < 0.2
    assert capsys.readouterr().out.count("time: ") == 2


def test_timed_passes_the_exit_status_on(tmp_path):
    record = tmp_path / "times.txt"
    assert times.timed("fails", [sys.executable, "-c", "raise SystemExit(3)"], record) == 3
    assert times.read_record(record)[0]["status"] == 3


def test_timed_refuses_a_missing_command(tmp_path):
    with pytest.raises(times.TimesError, match="no command"):
        times.timed("empty", [], tmp_path / "times.txt")
    with pytest.raises(times.TimesError, match="nokit"):
        times.timed("missing", ["nokit-no-such-program"], tmp_path / "times.txt")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_a_garbled_or_missing_record_fails(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text("time: trim wall 12.0 s cpu 80.5 s exit 0\ntime: trim wall twelve s cpu 1 s exit 0\n")
    with pytest.raises(times.TimesError, match="garbled time line"):
        times.read_record(path)
    with pytest.raises(times.TimesError, match="missing"):
        times.read_record(tmp_path / "none.txt")


def test_other_log_lines_are_left_alone():
    text = "wrote build/r2r_opamp/trim.json\ntime: trim wall 12.0 s cpu 80.5 s exit 0\ntrim: PASS\n"
    assert times.read_lines(text, "log") == [{"name": "trim", "wall": 12.0, "cpu": 80.5, "status": 0}]


def signoff_folder(tmp_path, checks, name="r2r_opamp"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps({"checks": {check: {"seconds": seconds, "status": status}
                                                               for check, (seconds, status) in checks.items()}}))
    return folder


def fault(folder, name, stamps, build_log):
    """A fault folder whose patch log, build log and judging run end at the given
    times, in seconds after 1000."""
    place = folder / "faults" / name
    (place / "run").mkdir(parents=True)
    files = {"patch.log": "", "build.log": build_log, "run/report.json": "{}", "run.log": ""}
    for (path, text), stamp in zip(files.items(), stamps):
        (place / path).write_text(text)
        os.utime(place / path, (1000 + stamp, 1000 + stamp))


# The judging run ends at its last file, whichever of the two that is.
@pytest.mark.parametrize("ends", [(30, 25), (25, 30)])
def test_fault_times_from_the_files_of_each_fault(tmp_path, ends):
    folder = signoff_folder(tmp_path, {"spec": (277.0, "pass"), "faults": (840.0, "open")})
    fault(folder, "cc_halved", (0, 10, *ends),
          "time: compensate-write wall 1.0 s cpu 1.5 s exit 0\ntime: extracted wall 4.0 s cpu 3.5 s exit 0\n")
    fault(folder, "missing_dummy", (0, 2, 3, 5), "")
    (folder / "faults" / "clean-missing_dummy").mkdir()
    found = times.fault_times(folder)
    assert list(found) == ["cc_halved", "missing_dummy"]
    assert found["cc_halved"] == {"build_wall": 10.0, "judge_wall": 20.0, "build_cpu": 5.0,
                                  "steps": ["compensate-write", "extracted"]}
    assert found["missing_dummy"]["judge_wall"] == 3.0 and found["missing_dummy"]["steps"] == []
    assert times.signoff_checks(folder) == {"spec": (277.0, "pass"), "faults": (840.0, "open")}


def test_a_fault_without_its_build_log_fails(tmp_path):
    folder = signoff_folder(tmp_path, {"faults": (1.0, "fail")})
    (folder / "faults" / "cc_halved").mkdir(parents=True)
    (folder / "faults" / "cc_halved" / "patch.log").write_text("")
    with pytest.raises(times.TimesError, match="build.log"):
        times.fault_times(folder)


@pytest.mark.parametrize("text", ["{garbled", '{"checks": {"spec": {"status": "pass"}}}',
                                  '{"checks": {"spec": {"seconds": "x", "status": "pass"}}}'])
def test_a_garbled_signoff_report_fails(tmp_path, text):
    folder = tmp_path / "r2r_opamp"
    folder.mkdir()
    (folder / "report.json").write_text(text)
    with pytest.raises(times.TimesError, match="garbled"):
        times.signoff_checks(folder)
    with pytest.raises(times.TimesError, match="missing"):
        times.signoff_checks(tmp_path)


# A run whose faults check had nothing to plant has no fault folders to read.
def test_the_report_lists_steps_checks_and_faults(tmp_path):
    record = tmp_path / "times.txt"
    record.write_text("time: trim wall 28.0 s cpu 161.0 s exit 0\n")
    folder = signoff_folder(tmp_path, {"spec": (277.0, "pass"), "faults": (840.0, "open")})
    fault(folder, "cc_halved", (0, 10, 20, 30), "time: compensate-write wall 1.0 s cpu 1.5 s exit 0\n")
    biquad = signoff_folder(tmp_path, {"spec": (0.0, "open"), "faults": (0.0, "n/a")}, name="sc_biquad")
    text = times.report(record, [folder, biquad])
    assert "trim" in text and "161.0" in text and "spec" in text and "cc_halved" in text
    assert "compensate-write" in text and "faults of sc_biquad" not in text
    with pytest.raises(times.TimesError, match="faults"):
        times.report(record, [signoff_folder(tmp_path, {"faults": (1.0, "fail")}, name="other")])
