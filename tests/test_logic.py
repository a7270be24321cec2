"""Logic bench tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

from guapix import logic
from guapix.logic import LogicError, combine, parse_reset, parse_sequencer, run_benches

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


def bench_results():
    return {
        "sequencer_tb": {"checks": 1000, "failures": 0},
        "readout_tb": {"checks": 300, "failures": 2},
        "conversion_logic_tb": {"checks": 70, "failures": 5},
        "sequencer_reset_tb": {"reset_unknowns": 4},
    }


def test_combine_adds_the_benches():
    assert combine(bench_results()) == {"checks": 1370, "failures": 7, "reset_unknowns": 4}


@pytest.mark.parametrize("name", ["readout_tb", "conversion_logic_tb", "sequencer_reset_tb"])
def test_combine_needs_every_bench(name):
    results = bench_results()
    del results[name]
    with pytest.raises(LogicError, match=name):
        combine(results)


def run_with_change(tmp_path, path, old, new):
    design = copy_design(tmp_path / "design")
    source = design / path
    text = source.read_text()
    assert old in text, f"{old!r} is not in {path}"
    source.write_text(text.replace(old, new))
    run = tmp_path / "run"
    run.mkdir()
    return run_benches(run, design)


@pytest.mark.parametrize("old, new", [
    # sample the read lines as RSEL falls, after the unselected ports have discharged them
    ("captured <= rsel && !rsel_seen;", "captured <= !rsel && rsel_seen;"),
    # swap the flags
    ("under_range <= reset_offset", "over_range <= reset_offset"),
    # drop the top Gray bit from the decoding
    ("index < WIDTH; index++", "index < WIDTH - 1; index++"),
    # take the read lines as active high
    ("reset_gray <= ~rbl[WIDTH-1:0];", "reset_gray <= rbl[WIDTH-1:0];"),
])
def test_readout_fault_is_caught(tmp_path, old, new):
    assert run_with_change(tmp_path, "rtl/readout.sv", old, new)["failures"] > 0


def test_moving_signal_first_is_caught(tmp_path):
    found = run_with_change(tmp_path, "rtl/conversion_logic.sv", ".window_first(count_preset)",
                            ".window_first(signal_first)")
    assert found["failures"] > 0


def test_readout_reset_is_covered(tmp_path):
    found = run_with_change(tmp_path, "rtl/readout.sv", "      valid <= 1'b0;\n", "")
    assert found["reset_unknowns"] > 0
