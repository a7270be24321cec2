"""Datasheet plot input tests."""

import shutil
from pathlib import Path

import pytest

from guapix import channel, plots
from guapix.plots import PlotError

CASES = Path(__file__).resolve().parent / "cases"


def make_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_run_figures_from_folder(tmp_path):
    print("reading the conversion run's figures")
    shutil.copy(CASES / "plots_channel.txt", tmp_path / "command.log")
    found = plots.run_figures(tmp_path, ["step_rest_mv", "conversion_gain_uv_e"])
    assert found["step_rest_mv"] == pytest.approx(150.0)
    assert found["conversion_gain_uv_e"] == pytest.approx(0.9673)


def test_run_figures_missing_or_garbled(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.run_figures(tmp_path, ["reset_code"])
    (tmp_path / "command.log").write_text("reset_code = 79\nsignal_code = nan\nstep_rest_mv = 1.5e\n")
    with pytest.raises(PlotError, match="signal_code"):
        plots.run_figures(tmp_path, ["reset_code", "signal_code"])
    with pytest.raises(PlotError, match="step_rest_mv"):
        plots.run_figures(tmp_path, ["reset_code", "step_rest_mv"])


@pytest.mark.parametrize("order", [(0, 70), (70, 0)])
def test_swept_keeps_each_value_with_its_run(tmp_path, order):
    print(f"writing tail runs at {order[0]} and {order[1]} C")
    currents = {0: 22.42, 70: 28.89}
    for temp in order:
        make_run(tmp_path / "tail" / f"tt_temp_{temp}.0", f"tail_low_na = {currents[temp]}\n")
    found = plots.swept(tmp_path, "tail", "temp", [0, 70], ["tail_low_na"])
    assert list(found) == [0.0, 70.0]
    assert found[0.0]["tail_low_na"] == pytest.approx(22.42)
    assert found[70.0]["tail_low_na"] == pytest.approx(28.89)


def test_swept_reads_the_named_key(tmp_path):
    for code, current in ((0, 20.58), (31, 30.18)):
        make_run(tmp_path / "tail" / f"tt_temp_27.0_trim_code_{code}.0", f"tail_low_na = {current}\n")
    found = plots.swept(tmp_path, "tail", "trim_code", [31, 0], ["tail_low_na"])
    assert found[0.0]["tail_low_na"] == pytest.approx(20.58)
    assert found[31.0]["tail_low_na"] == pytest.approx(30.18)


def test_swept_missing_point_fails(tmp_path):
    make_run(tmp_path / "noise" / "tt_temp_27.0", "noise_uv = 233.6\n")
    with pytest.raises(PlotError, match="temp = 70"):
        plots.swept(tmp_path, "noise", "temp", [27, 70], ["noise_uv"])
    with pytest.raises(PlotError, match="missing"):
        plots.swept(tmp_path, "tail", "temp", [27], ["tail_na"])


def waveform_text(rows):
    names = ["time"] + channel.WAVEFORM_NODES
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_waveforms_known(tmp_path):
    print("reading a small wrdata file")
    width = 1 + len(channel.WAVEFORM_NODES)
    rows = [[0.0] + [0.1 * index for index in range(1, width)],
            [1e-6] + [0.2 * index for index in range(1, width)]]
    path = tmp_path / "waves.txt"
    path.write_text(waveform_text(rows + [[2e-6] + [0.0] * (width - 1)]))
    waves = plots.read_waveforms(path)
    assert waves["time"] == pytest.approx([0.0, 1e-6, 2e-6])
    assert waves["v(ramp)"] == pytest.approx([0.1, 0.2, 0.0])
    assert waves["v(fd)"] == pytest.approx([0.2, 0.4, 0.0])
    assert waves["v(rsel)"][1] == pytest.approx(0.2 * (width - 1))


def test_waveforms_garbled_fail(tmp_path):
    width = 1 + len(channel.WAVEFORM_NODES)
    good = [[0.0] + [0.5] * (width - 1), [1e-6] + [0.6] * (width - 1), [2e-6] + [0.7] * (width - 1)]
    path = tmp_path / "waves.txt"
    with pytest.raises(PlotError, match="missing"):
        plots.read_waveforms(path)
    path.write_text(waveform_text(good).replace("v(fd)", "v(fdx)"))
    with pytest.raises(PlotError, match="v\\(fd\\)"):
        plots.read_waveforms(path)
    path.write_text(waveform_text(good).rsplit(" ", 1)[0] + "\n")
    with pytest.raises(PlotError, match="fields"):
        plots.read_waveforms(path)
    path.write_text(waveform_text(good).replace("5.000000e-01", "five", 1))
    with pytest.raises(PlotError, match="not numbers"):
        plots.read_waveforms(path)
    path.write_text(waveform_text([good[1], good[0], good[2]]))
    with pytest.raises(PlotError, match="backwards"):
        plots.read_waveforms(path)


def test_sign_off_values_known():
    print("reading the CDS rows of a values table")
    found = plots.sign_off_values(CASES / "plots_values.csv", "cds_error", ["ss_cold", "tt"], [30, 270])
    assert found[("tt", 30.0)] == pytest.approx(0.135)
    assert found[("ss_cold", 270.0)] == pytest.approx(1.765)
    assert found[("ss_cold", 30.0)] == pytest.approx(0.825)


def test_sign_off_values_missing_or_garbled(tmp_path):
    with pytest.raises(PlotError, match="ff_hot 30 mV"):
        plots.sign_off_values(CASES / "plots_values.csv", "cds_error", ["ff_hot"], [30])
    with pytest.raises(PlotError, match="missing"):
        plots.sign_off_values(tmp_path / "values.csv", "cds_error", ["tt"], [30])
    path = tmp_path / "values.csv"
    path.write_text((CASES / "plots_values.csv").read_text().replace("1.765", "n/a"))
    with pytest.raises(PlotError, match="n/a"):
        plots.sign_off_values(path, "cds_error", ["ss_cold"], [270])
    path.write_text("corner,figure\ntt,1\n")
    with pytest.raises(PlotError, match="not a values table"):
        plots.sign_off_values(path, "cds_error", ["tt"], [30])


def test_record_known():
    record = plots.read_record(CASES / "plots_record.csv", ["step_mv", "error_lsb"])
    assert record["step_mv"] == pytest.approx([0.5, 150.0, 300.0])
    assert record["error_lsb"] == pytest.approx([0.0, -0.42, 1.25])


def test_record_missing_or_garbled(tmp_path):
    with pytest.raises(PlotError, match="make linearity"):
        plots.read_record(tmp_path / "cds_tt.csv", ["step_mv", "error_lsb"])
    with pytest.raises(PlotError, match="no column"):
        plots.read_record(CASES / "plots_record.csv", ["step_mv", "noise_uv"])
    path = tmp_path / "cds_tt.csv"
    path.write_text((CASES / "plots_record.csv").read_text().replace("-0.42", "x"))
    with pytest.raises(PlotError, match="error_lsb is 'x'"):
        plots.read_record(path, ["step_mv", "error_lsb"])
    path.write_text("# no rows\nstep_mv,error_lsb\n")
    with pytest.raises(PlotError, match="no rows"):
        plots.read_record(path, ["step_mv", "error_lsb"])


def test_waveform_option_edits_only_the_transient(monkeypatch):
    print("writing the channel deck with and without the waveform option")
    monkeypatch.delenv(channel.WAVEFORM_SWITCH, raising=False)
    assert not channel.waveforms_wanted()
    monkeypatch.setenv(channel.WAVEFORM_SWITCH, "0")
    assert not channel.waveforms_wanted()
    monkeypatch.setenv(channel.WAVEFORM_SWITCH, "1")
    assert channel.waveforms_wanted()

    text = channel.bench.compose(channel.DECK, "header.spice", "cells.spice", {})
    edited = channel.with_waveforms(text)
    lines = edited.splitlines()
    tran = lines.index("tran 50n $&t_stop 0 $&max_step")
    assert lines[tran - 1].startswith("save v(ramp) v(fd) v(xpixel.out1)")
    assert lines[tran + 3] == f"wrdata {channel.WAVEFORM_FILE} " + " ".join(channel.WAVEFORM_NODES)
    kept = [line for line in lines if line not in lines[tran - 1:tran + 4] or line == lines[tran]]
    assert kept == text.splitlines()


def test_waveform_option_needs_one_transient():
    with pytest.raises(channel.bench.BenchError, match="found 2"):
        channel.with_waveforms("title\n.control\ntran 1n 1u\ntran 1n 2u\n.endc\n")
    with pytest.raises(channel.bench.BenchError, match="found 0"):
        channel.with_waveforms("title\n.control\nop\n.endc\n")
