"""Conversion schedule tests."""

import re
import shutil
from pathlib import Path

import pytest

from guapix import schedule
from guapix.schedule import ScheduleError, parse

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
IMAGE = ROOT / "build/rtl/channel_schedule.vvp"
PERIOD = 100e-9
LSB = 2161 * PERIOD


def small():
    return parse((CASES / "schedule_small.txt").read_text())


def corners(body):
    """Return a PWL body's (time, level) pairs as written."""
    words = re.sub(r"\s*\n\+\s*", " ", body)[len("PWL("):-1].split()
    return [(float(words[index]), words[index + 1]) for index in range(0, len(words), 2)]


def source(text, name):
    for line in re.sub(r"\n\+", " +", text).splitlines():
        if line.startswith(f"V{name} "):
            return line.split(" ", 3)[3].replace(" +", "\n+")
    raise AssertionError(f"no source V{name}")


def value(level):
    """Return a corner's offset below vtop in volts, from '{vtop}' or '{vtop-X}'."""
    match = re.fullmatch(r"\{vtop(?:-(\S+))?\}", level)
    assert match, level
    return float(match.group(1) or 0)


def test_header_and_times():
    plan = small()
    assert plan.period == pytest.approx(PERIOD)
    assert plan.end == pytest.approx(2.3e-6)
    assert plan.rise("wen_rst") == pytest.approx(500e-9)
    assert plan.fall("wen_sig") == pytest.approx(1500e-9)
    assert plan.rise("tg") == pytest.approx(1000e-9)
    assert plan.fall("tg", -1) == pytest.approx(1100e-9)
    assert plan.sense() == pytest.approx(1.8e-6)
    assert plan.next_bus_edge(500e-9) == pytest.approx(600e-9)


def test_bus_codes_are_binary():
    bus = small().bus()
    assert [code for _, _, code in bus] == [0, 1, 2, 3, 4, 5, 6]
    assert bus[0][:2] == (0.0, pytest.approx(600e-9))
    assert bus[3][:2] == (pytest.approx(800e-9), pytest.approx(1200e-9))
    assert bus[-1][1] == pytest.approx(2.3e-6)


def test_line_corners_known():
    text = schedule.include(small(), 2.1e-6)
    assert corners(source(text, "az")) == [(0.0, "{vsup}"), (pytest.approx(200e-9), "{vsup}"),
                                           (pytest.approx(201e-9), "0")]
    # Gray bit 1 is set for codes 2 to 5 (Gray 3, 2, 6 and 7)
    assert corners(source(text, "gray1")) == [(0.0, "0"), (pytest.approx(700e-9), "0"),
                                              (pytest.approx(701e-9), "{vsup}"),
                                              (pytest.approx(1500e-9), "{vsup}"),
                                              (pytest.approx(1501e-9), "0")]
    assert source(text, "gray9") == "DC 0"
    assert "Rgray1 GRAY1_DRIVE GRAY1_NEAR 300" in text
    assert "Rtg TG_DRIVE TG 300" in text
    assert "Rramp RAMP_DRIVE RAMP_NEAR 1000" in text


def test_ramp_corners_known():
    ramp = corners(source(schedule.include(small(), 2.1e-6), "ramp"))
    times = [time for time, _ in ramp]
    assert times == pytest.approx([0, 300e-9, 301e-9, 500e-9, 900e-9, 901e-9,
                                   1299e-9, 1300e-9, 1600e-9, 1601e-9])
    assert [level for _, level in ramp[:3]] == ["{vaz}", "{vaz}", "{vtop}"]
    offsets = [value(level) for _, level in ramp[3:]]
    # the reset window starts at the top; the signal window from code 4 starts 4 LSB below it
    assert offsets == pytest.approx([0, 2161 * 400e-9, 0, 0, 4 * LSB, 4 * LSB + 2161 * 300e-9, 0])


def test_held_bus_and_stop():
    text = schedule.include(small(), 1.05e-6, hold_bus=True)
    for bit in range(10):
        assert source(text, f"gray{bit}") == "DC 0"
    assert corners(source(text, "tg"))[-1] == (pytest.approx(1001e-9), "{vsup}")
    assert source(text, "rsel") == "DC 0"


def test_stop_inside_a_window():
    ramp = corners(source(schedule.include(small(), 1.45e-6), "ramp"))
    assert ramp[-1][0] == pytest.approx(1.45e-6)
    assert value(ramp[-1][1]) == pytest.approx(4 * LSB + 2161 * 150e-9)


def test_garbled_line_fails():
    with pytest.raises(ScheduleError, match="line 19"):
        parse((CASES / "schedule_garbled.txt").read_text())


def test_missing_signal_fails():
    with pytest.raises(ScheduleError, match="rsel"):
        parse((CASES / "schedule_no_rsel.txt").read_text())


def test_missing_end_fails():
    lines = (CASES / "schedule_small.txt").read_text().splitlines()
    with pytest.raises(ScheduleError, match="end"):
        parse("\n".join(lines[:-1]))


def test_bad_header_and_values_fail():
    text = (CASES / "schedule_small.txt").read_text()
    with pytest.raises(ScheduleError, match="line 1"):
        parse(text.replace("# period_ns 100.000", "# period 100"))
    with pytest.raises(ScheduleError, match="outside"):
        parse(text.replace("700.000 gray 3", "700.000 gray 1024"))
    with pytest.raises(ScheduleError, match="unknown"):
        parse(text.replace("200.000 az 0", "200.000 az_n 0"))
    with pytest.raises(ScheduleError, match="back"):
        parse(text.replace("1100.000 tg 0", "0900.000 tg 0"))
    with pytest.raises(ScheduleError, match="garbled"):
        parse(text.replace("200.000 az 0", "inf az 0"))
    with pytest.raises(ScheduleError, match="empty"):
        parse("")


def test_missing_edge_fails():
    with pytest.raises(ScheduleError, match="rsel"):
        small().fall("rsel")


def test_sequencer_schedule(tmp_path):
    assert shutil.which("vvp"), "vvp is needed"
    assert IMAGE.is_file(), f"missing {IMAGE}; run make rtl"
    print("running the sequencer's schedule with the signal window from code 300")
    plan = schedule.run(IMAGE, tmp_path, "schedule", 300)
    assert plan.period == pytest.approx(231.5e-9)
    assert plan.rise("wen_rst") == pytest.approx(13.77425e-6)
    bus = plan.bus()
    start = plan.rise("wen_sig")
    assert [code for begin, end, code in bus if begin <= start < end] == [300]
    assert [code for begin, end, code in bus if begin <= plan.fall("wen_sig") < end] == [427]
    assert plan.rise("rsel") > plan.rise("precharge_n")
