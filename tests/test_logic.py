"""Logic bench tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

from guapix import logic
from guapix.logic import LogicError, parse_reset, parse_sequencer, run_benches

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = (CASES / "logic_sequencer.txt").read_text()
RESET = (CASES / "logic_reset.txt").read_text()


def copy_design(target):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def test_sequencer_known_answer():
    assert parse_sequencer(SEQUENCER) == {"checks": 107417, "failures": 7}


def test_reset_known_answer():
    assert parse_reset(RESET) == {"reset_unknowns": 3}


@pytest.mark.parametrize("old, new", [
    ("failures = 7", "failures = 8"),
    ("107410 passed, 7 failed", "107409 passed, 8 failed"),
    ("checks = 107417", "checks = 107416"),
    ("107410 passed, 7 failed", "107411 passed, 7 failed"),
])
def test_tally_must_agree(old, new):
    with pytest.raises(LogicError, match="disagrees"):
        parse_sequencer(SEQUENCER.replace(old, new))


@pytest.mark.parametrize("extra", ["failures = 0", "failures = 9"])
@pytest.mark.parametrize("first", [True, False])
def test_second_count_is_refused(extra, first):
    output = extra + "\n" + SEQUENCER if first else SEQUENCER + extra + "\n"
    with pytest.raises(LogicError, match="2 'failures ='"):
        parse_sequencer(output)


@pytest.mark.parametrize("first", [True, False])
def test_second_reset_count_is_refused(first):
    output = "reset_unknowns = 0\n" + RESET if first else RESET + "reset_unknowns = 0\n"
    with pytest.raises(LogicError):
        parse_reset(output)


@pytest.mark.parametrize("line", ["checks = 107417", "failures = 7", "107410 passed, 7 failed"])
def test_missing_sequencer_line(line):
    with pytest.raises(LogicError):
        parse_sequencer(SEQUENCER.replace(line, ""))


@pytest.mark.parametrize("line", ["reset_unknowns = 3", "reset_samples = 1060"])
def test_missing_reset_line(line):
    with pytest.raises(LogicError):
        parse_reset(RESET.replace(line, ""))


@pytest.mark.parametrize("new", ["failures = 7x", "failures =", "failures = -7", "failures = 7.0"])
def test_garbled_count(new):
    with pytest.raises(LogicError):
        parse_sequencer(SEQUENCER.replace("failures = 7", new))


@pytest.mark.parametrize("new", ["reset_unknowns = nan", "reset_unknowns = x"])
def test_garbled_reset_count(new):
    with pytest.raises(LogicError, match="garbled"):
        parse_reset(RESET.replace("reset_unknowns = 3", new))


def test_empty_output():
    with pytest.raises(LogicError):
        parse_sequencer("")
    with pytest.raises(LogicError):
        parse_reset("")


def test_no_checks_is_refused():
    with pytest.raises(LogicError, match="no check"):
        parse_sequencer("0 passed, 0 failed\nchecks = 0\nfailures = 0\n")


def test_reset_without_samples():
    with pytest.raises(LogicError, match="no edge"):
        parse_reset(RESET.replace("reset_samples = 1060", "reset_samples = 0"))


def test_needs_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_tool(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() == 1
    assert "iverilog is not on the PATH" in capsys.readouterr().err


def test_compile_error_fails(tmp_path):
    design = copy_design(tmp_path / "design")
    sequencer = design / "rtl/sequencer.sv"
    sequencer.write_text(sequencer.read_text().replace("endmodule", ""))
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(LogicError, match="sequencer_tb.compile: exited"):
        run_benches(run, design)


def test_benches_pass(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    printed = capsys.readouterr()
    print(printed.err)
    lines = printed.out.splitlines()
    assert "failures = 0" in lines
    assert "reset_unknowns = 0" in lines
    checks = [int(line.split("=")[1]) for line in lines if line.startswith("checks =")]
    assert checks and checks[0] >= 100


def test_planted_fault_is_caught(tmp_path):
    design = copy_design(tmp_path / "design")
    patch = ROOT / "tests/faults/wen_rst_held.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=design, check=True)
    run = tmp_path / "run"
    run.mkdir()
    assert run_benches(run, design)["failures"] > 0
