"""Trim procedure tests."""

from pathlib import Path

import pytest

from guapix.trim import TrimError, parse_reading, trim

CASES = Path(__file__).parent / "cases"


def load_readings(name):
    readings = {}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        code, amperes = line.split()
        readings[int(code)] = amperes
    return readings


def reader(readings, log=None):
    def read(code):
        if log is not None:
            log.append(code)
        return readings[code]
    return read


def test_known_answer():
    result = trim(reader(load_readings("trim_linear.txt")))
    assert result.code == 15
    assert result.current_na == pytest.approx(250.16, abs=0.01)


def test_reading_scale_is_nanoamperes():
    assert parse_reading("2.5e-07") == pytest.approx(250.0)
    assert parse_reading(" 1.25e-7\n") == pytest.approx(125.0)


def test_search_towards_the_top():
    assert trim(reader(load_readings("trim_high.txt"))).code == 29


def test_search_towards_the_bottom():
    assert trim(reader(load_readings("trim_low.txt"))).code == 3


def test_search_reads_few_codes():
    log = []
    trim(reader(load_readings("trim_linear.txt"), log))
    assert len(set(log)) <= 8


def test_nonmonotonic_step_is_walked_round():
    readings = load_readings("trim_nonmonotonic.txt")
    result = trim(reader(readings))
    assert result.code == 15
    assert 16 in result.readings


def test_range_that_misses_the_target_fails():
    with pytest.raises(TrimError, match="above"):
        trim(reader(load_readings("trim_above.txt")))


@pytest.mark.parametrize("bad", [None, "", "   ", "abc", "2.5e-7 A", "nan", "inf", "-2.5e-7", "0", "2.5e-3", "2.5e-11"])
def test_bad_reading_fails(bad):
    readings = load_readings("trim_linear.txt")
    readings[16] = bad
    with pytest.raises(TrimError):
        trim(reader(readings))


def test_missing_code_fails():
    readings = load_readings("trim_linear.txt")
    del readings[16]
    with pytest.raises(TrimError, match="missing"):
        trim(readings.get)
