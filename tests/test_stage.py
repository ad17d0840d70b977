# Stage timer tests

import sys

import pytest

from tools import stage


def test_two_core_both_orders():
    print("stage: 2-core time takes the larger term, in both orders")
    assert stage.two_core(10.0, 4.0) == 10.0
    assert stage.two_core(4.0, 30.0) == 15.0


def test_run_records_cpu_and_status(tmp_path):
    print("stage: a busy child is counted and its exit status kept")
    log = tmp_path / "stages.txt"
    busy = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass\nraise SystemExit(3)"
    assert stage.run("busy", [sys.executable, "-c", busy], log) == 3
    match = stage.LINE.match(log.read_text().strip())
    assert match and float(match.group(3)) >= 0.25 and match.group(5) == "3"


def test_missing_command_fails(tmp_path):
    print("stage: a command that does not exist fails")
    assert stage.run("none", ["/nonexistent/command"], tmp_path / "stages.txt") != 0


def test_summary_total(tmp_path, capsys):
    print("stage: summary adds the 2-core times")
    log = tmp_path / "stages.txt"
    log.write_text(stage.record("a", 60.0, 30.0, 0) + "\n" + stage.record("b", 10.0, 100.0, 0) + "\n")
    assert stage.summary(log) == pytest.approx(110.0)


def test_summary_garbled_and_missing(tmp_path):
    print("stage: a garbled, empty or missing log fails")
    log = tmp_path / "stages.txt"
    log.write_text(stage.record("a", 1.0, 1.0, 0) + "\nlayout wall ? s\n")
    with pytest.raises(ValueError):
        stage.summary(log)
    log.write_text("")
    with pytest.raises(ValueError):
        stage.summary(log)
    assert stage.main(["--summary", str(tmp_path / "absent.txt")]) == 1
    assert stage.main(["only-a-name"]) == 2
