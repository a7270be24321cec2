"""Channel bench tests."""

import re
from pathlib import Path

import pytest

from guapix import bench, channel
from guapix.schedule import ScheduleError, parse

CASES = Path(__file__).resolve().parent / "cases"


def small():
    return parse((CASES / "schedule_small.txt").read_text())


def test_window_times_known():
    times = channel.window_times(small())
    assert times["t_reset_start"] == pytest.approx(500e-9)
    assert times["t_reset_end"] == pytest.approx(900e-9)
    assert times["t_reset_kick_end"] == pytest.approx(600e-9)
    assert times["t_signal_start"] == pytest.approx(1300e-9)
    assert times["t_signal_end"] == pytest.approx(1600e-9)
    assert times["t_signal_kick_end"] == pytest.approx(1400e-9)
    assert times["t_sense"] == pytest.approx(1.8e-6)
    assert times["t_stop"] == pytest.approx(2.0e-6)


def test_transfer_times_known():
    start, width = channel.transfer_times(small())
    assert start == pytest.approx(1000e-9)
    assert width == pytest.approx(100e-9)


def test_transfer_without_fall_fails():
    text = (CASES / "schedule_small.txt").read_text().replace("1100.000 tg 0\n", "")
    with pytest.raises(ScheduleError, match="TG"):
        channel.transfer_times(parse(text))


def test_deck_without_schedule_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "channel.sp"
    deck.write_text(channel.DECK.read_text().replace(channel.INCLUDE, "* no schedule"))
    monkeypatch.setattr(channel, "DECK", deck)
    with pytest.raises(bench.BenchError, match="schedule.inc"):
        channel.simulate("locate", small(), 2.1e-6, {}, (tmp_path, "header.spice", "cells.spice"))
    assert (tmp_path / "locate.inc").is_file()
    assert not (tmp_path / "locate.sp").exists()


def test_deck_replays_the_schedule():
    lines = channel.DECK.read_text().lower().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("*"))
    assert channel.INCLUDE in text
    for banned in ("d_cosim", "adc_bridge", "dac_bridge", "sg13g2_buf_4", "pulse(0 {vsup}", "klu"):
        assert banned not in text, banned
    assert re.search(r"^\.option chgtol=1e-16 trtol=1 pivrel=0\.1 method=trap$", text, re.MULTILINE)
    assert "xvdd_wire vdds vdd_col column_supply" in text
    assert "xvss_wire 0 vss_col column_supply" in text
    assert "tran 50n $&t_stop 0 $&max_step" in text
    assert re.search(r"^\.param max_step=500n$", text, re.MULTILINE)


def test_real_column_swaps_the_equivalent():
    text = bench.compose(channel.DECK, "header.spice", "cells.spice", {})
    swapped = channel.with_real_column(text)
    assert channel.EQUIVALENT_INCLUDE not in swapped
    assert swapped.count(channel.REAL_INCLUDE) == 1
    assert "column_equivalent" not in swapped.split(channel.REAL_INCLUDE)[1]
    assert re.search(r"^\+ RBL9 .* RBL0 column_real$", swapped, re.MULTILINE)
    assert swapped.count("column_real") == 2


def test_real_column_without_the_equivalent_fails():
    text = bench.compose(channel.DECK, "header.spice", "cells.spice", {})
    with pytest.raises(bench.BenchError, match="column_equivalent.spice"):
        channel.with_real_column(text.replace(channel.EQUIVALENT_INCLUDE, "* no column"))
    with pytest.raises(bench.BenchError, match="instance"):
        channel.with_real_column(text.replace("RBL0 column_equivalent", "RBL0 other"))


def test_real_column_names_every_port():
    real = (bench.ROOT / "spice/column_real.spice").read_text()
    equivalent = (bench.ROOT / "spice/column_equivalent.spice").read_text()
    ports = [" ".join(line.split()[2:]) for line in channel.logical_lines(real) if line.startswith(".subckt")]
    expected = [" ".join(line.split()[2:]) for line in channel.logical_lines(equivalent)
                if line.startswith(".subckt column_equivalent ")]
    assert ports == expected


def test_range_case_asked():
    assert channel.range_case_asked({"range_case": "1.0", "step_mv": "150"})
    assert channel.range_case_asked({"range_case": "1"})
    assert not channel.range_case_asked({"range_case": "0.0"})
    assert not channel.range_case_asked({"step_mv": "270"})


def test_range_case_garbled_fails():
    with pytest.raises(SystemExit, match="range_case"):
        channel.range_case_asked({"range_case": "yes"})


def fake_run(output):
    def run(text, folder, name):
        assert "Guapix trip threshold" in text
        return output
    return run


def bank_setup(tmp_path):
    """A run folder whose netlist holds a bank with its 20 latch nodes."""
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt latch_bank VDD VSS\n"
                     + "".join(f"X{bit} xbit{bit}_x VSS VSS VSS sg13_lv_nmos\n" for bit in range(20)) + ".ends\n")
    return (tmp_path, "header.spice", cells)


def test_trip_threshold_read(tmp_path, monkeypatch):
    setup = bank_setup(tmp_path)
    monkeypatch.setattr(bench, "run", fake_run("trip_threshold_v = 0.920619\nvdd_run = 1.2\n"))
    assert channel.trip_threshold({"trim_code": 16}, setup) == pytest.approx(0.920619)
    monkeypatch.setattr(bench, "run", fake_run("trip_threshold_v = \nvdd_run = 1.2\n"))
    with pytest.raises(channel.MeasureError, match="trip_threshold_v"):
        channel.trip_threshold({}, setup)
    monkeypatch.setattr(bench, "run", fake_run("trip_threshold_v = 1.25\nvdd_run = 1.2\n"))
    with pytest.raises(channel.MeasureError, match="outside"):
        channel.trip_threshold({}, setup)


def stopping_run(first, then):
    """A run that stops with the given log line on the first sweep and prints `then` on the second."""
    calls = []

    def run(text, folder, name):
        calls.append((name, text))
        if name == "trip_threshold":
            (folder / f"{name}.log").write_text(first)
            raise bench.BenchError(f"{name}: ngspice exited 1, see {name}.log")
        return then
    return run, calls


def test_trip_threshold_stopped_sweep_runs_again_tighter(tmp_path, monkeypatch):
    setup = bank_setup(tmp_path)
    run, calls = stopping_run("doAnalyses: TRAN:  Timestep too small; time = 0.000548012\n",
                              "trip_threshold_v = 0.872359\nvdd_run = 1.2\n")
    monkeypatch.setattr(bench, "run", run)
    assert channel.trip_threshold({"trim_code": 31}, setup) == pytest.approx(0.872359, abs=0, rel=1e-9)
    assert [name for name, _ in calls] == ["trip_threshold", "trip_threshold_tight"]
    first, second = calls[0][1], calls[1][1]
    assert channel.THRESHOLD_RETRY not in first
    assert second.endswith(f"\n{channel.THRESHOLD_RETRY}\n.end\n")
    assert second.replace(f"{channel.THRESHOLD_RETRY}\n", "") == first


def test_trip_threshold_other_failure_is_not_run_again(tmp_path, monkeypatch):
    setup = bank_setup(tmp_path)
    run, calls = stopping_run("Error: could not find include file bias.spice\n",
                              "trip_threshold_v = 0.872359\nvdd_run = 1.2\n")
    monkeypatch.setattr(bench, "run", run)
    with pytest.raises(bench.BenchError, match="exited 1"):
        channel.trip_threshold({}, setup)
    assert [name for name, _ in calls] == ["trip_threshold"]


def test_trip_threshold_second_stop_fails(tmp_path, monkeypatch):
    setup = bank_setup(tmp_path)
    calls = []

    def run(text, folder, name):
        calls.append(name)
        (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        raise bench.BenchError(f"{name}: ngspice exited 1, see {name}.log")
    monkeypatch.setattr(bench, "run", run)
    with pytest.raises(bench.BenchError, match="trip_threshold_tight"):
        channel.trip_threshold({}, setup)
    assert calls == ["trip_threshold", "trip_threshold_tight"]


def test_range_frame_only_in_the_named_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert channel.range_frame_here("tt:30", {"step_mv": "30.0"})
    assert not channel.range_frame_here("tt:30", {"step_mv": "150.0"})
    assert not channel.range_frame_here("tt:30", {"step_mv": "30.0", "trim_code": "0.0"})
    assert not channel.range_frame_here(None, {"step_mv": "30.0"})
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert not channel.range_frame_here("tt:30", {"step_mv": "30.0"})


def test_range_frame_garbled_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for garbled in ("tt30", "tt:", ":30", "tt:thirty"):
        with pytest.raises(SystemExit, match="range-with"):
            channel.range_frame_here(garbled, {"step_mv": "30"})


def test_checked_words_against_the_closing_codes(monkeypatch):
    monkeypatch.setattr(channel, "stored_words", lambda found: (5, 300))
    bus = [(0.0, 1e-6, 5), (1e-6, 2e-6, 300)]
    found = {"t_close_reset": 0.5e-6, "t_close_signal": 1.5e-6}
    assert channel.checked_words(found, bus) == (5, 300)
    swapped = {"t_close_reset": 1.5e-6, "t_close_signal": 0.5e-6}
    with pytest.raises(channel.MeasureError, match="reset bank closed"):
        channel.checked_words(swapped, bus)
    with pytest.raises(channel.MeasureError, match="outside"):
        channel.checked_words({"t_close_reset": 3e-6, "t_close_signal": 1.5e-6}, bus)
