"""Noise and error model tests."""

import math
from pathlib import Path

import pytest

from guapix import linearity, model, model_bench
from guapix.measure import MeasureError

CASES = Path(__file__).parent / "cases"

BASE = {
    "temperature_c": 27.0, "vdd_v": 1.2, "ramp_v_s": 2161.0, "tail_a": 25e-9,
    "kappa_n": 0.75, "kappa_p": 0.75, "gamma_n": 2 / 3, "gamma_p": 2 / 3,
    "flicker_n_v2": 0.0, "flicker_p_v2": 0.0, "flicker_n_exponent": 1.0, "flicker_p_exponent": 1.0,
    "mirror_c_f": 1e-15, "out1_g_s": 1e-9, "out1_c_f": 20e-15, "couple_c_f": 0.0,
    "second_a": 12.5e-9, "kappa_second": 0.7, "sink_a": 12.5e-9, "out2_g_s": 5e-9,
    "c_bl_f": 35e-15, "c_other_f": 8e-15, "out1_rest_v": 1.2, "out1_trip_v": 0.9,
    "out2_rest_v": 0.0, "ramp_start_v": 0.04, "fd_c_f": 160e-15, "fd_leak_a": 1e-13, "hold_s": 100e-6,
}


def inputs(**changes):
    return model.build(dict(BASE, **changes))


def own_noise(values):
    return model.noise_after_cds(values, model.t_d(values))


def test_white_noise_known_answer():
    # By hand, 27 C: U_T = 25.8651 mV, g_mn = 0.75 * 12.5 nA / U_T = 362.460 nS.
    # Eq. 8 with equal gammas and kappas: 16 kT gamma / g_mn
    #   = 16 * 4.14402e-21 * (2/3) / 362.460e-9 = 1.21952e-13 V^2/Hz.
    # t_d = 3.5 us puts the top at 142857 Hz, a band of 142357 Hz from 500 Hz,
    # so after CDS sqrt(2 * 1.21952e-13 * 142357) = 186.34 uV. The second
    # stage adds under 0.2 % here.
    print("checking Eq. 8 and the band against the hand figures")
    values = inputs()
    assert model.first_stage_white(values) == pytest.approx(1.21952e-13, rel=1e-4)
    assert model.noise_after_cds(values, 3.5e-6) == pytest.approx(186.34e-6, rel=5e-3)


def test_single_stage_t_d_known_answer():
    # Eq. 6: tau = sqrt(2 C_o V_TH / (G_m K)) = sqrt(2 * 20 fF * 0.3 V / (362.460 nS * 2161 V/s))
    #   = 3.9141 us
    print("checking Eq. 6 for the first stage alone")
    assert model.single_stage_t_d(inputs()) == pytest.approx(3.9141e-6, rel=1e-3)


def test_two_stage_t_d_is_finite_and_follows_its_inputs():
    print("checking the two-stage t_d against each input's direction")
    base = model.t_d(inputs())
    assert 0.5e-6 < base < 20e-6
    assert model.t_d(inputs(c_bl_f=70e-15)) > base
    assert model.t_d(inputs(tail_a=50e-9)) < base
    assert model.t_d(inputs(ramp_v_s=4000.0)) < base
    assert model.t_d(inputs(out1_c_f=40e-15)) > base


def test_noise_moves_the_way_its_equations_say():
    print("moving one input at a time")
    base = own_noise(inputs())
    assert own_noise(inputs(tail_a=50e-9)) < base
    assert own_noise(inputs(c_bl_f=70e-15)) < base
    assert own_noise(inputs(ramp_v_s=4000.0)) > base
    assert own_noise(inputs(flicker_p_v2=1e-9)) > base
    assert own_noise(inputs(gamma_p=1.2)) > base
    # at a fixed band, only the density changes
    assert model.noise_after_cds(inputs(tail_a=50e-9), 3.5e-6) < model.noise_after_cds(inputs(), 3.5e-6)


def test_flicker_adds_its_integral():
    # 2 * K ln(f_top / 500 Hz) for the pair's flicker alone, K = 1e-9 V^2
    print("checking the pair's flicker integral")
    white = model.noise_after_cds(inputs(), 3.5e-6) ** 2 / 2
    both = model.noise_after_cds(inputs(flicker_n_v2=1e-9), 3.5e-6) ** 2 / 2
    assert both - white == pytest.approx(2e-9 * math.log(142857.14 / 500), rel=1e-3)


def test_errors_and_gains_known_answers():
    print("checking droop, CDS error, channel gain, conversion gain and frame power")
    values = inputs()
    # 0.1 pA * 100 us / 160 fF = 62.5 uV
    assert model.droop_v(values) == pytest.approx(62.5e-6)
    # 2161 V/s * 0.26 us = 0.5619 mV
    assert model.cds_error_v(values, 3.57e-6, 3.83e-6) == pytest.approx(0.56186e-3, rel=1e-4)
    # (162.4 fF + 0.4 fF * 0.0856) / 162.0 fF = 1.0026805
    assert model.channel_gain(162.4e-15, 162.0e-15, 0.4e-15, -0.0856) == pytest.approx(1.0026805, rel=1e-7)
    # q / 150 fF = 1.0681 uV/e-
    assert model.conversion_gain_uv(150e-15) == pytest.approx(1.06812, rel=1e-4)
    # 702 open edges at 2 fC and 111 closed at 0.05 fC, 1.2 V, over 917 cycles of
    # 231.5 ns: 7.968 nW, on 1.2 V * 39.5 nA = 47.4 nW
    counting = model.Counting(edge_open_c=2e-15, edge_closed_c=0.05e-15, bank_idle_a=2e-9,
                              period_s=231.5e-9, fixed_cycles=360)
    assert model.frame_power(values, counting, 80, 557, 65) == pytest.approx(55.368e-9, rel=1e-4)
    # the skipped codes' counting must show
    assert model.frame_power(values, counting, 80, 557, 65) > model.frame_power(values, counting, 80, 100, 65)


@pytest.mark.parametrize("name, value", [("tail_a", 0.0), ("ramp_v_s", -2161.0), ("c_bl_f", "35f"),
                                         ("kappa_n", 1.5), ("fd_c_f", float("nan")), ("c_other_f", -1e-15)])
def test_bad_inputs_fail(name, value):
    print(f"expecting {name} = {value!r} to fail")
    with pytest.raises(model.ModelError):
        inputs(**{name: value})


def test_missing_input_fails():
    values = dict(BASE)
    del values["hold_s"]
    with pytest.raises(model.ModelError, match="hold_s"):
        model.build(values)


def test_device_noise_known_answer():
    # white 0.6 * 4kT g_m at 27 C, flicker 1e-23 A^2 at 1 Hz falling as 1/f
    print("reading gamma and flicker from a device's densities")
    kt = model.BOLTZMANN * 300.15
    white = 0.6 * 4 * kt * 4e-7
    found = {"id_noise_n_5meg": math.sqrt(white), "id_noise_n_500": math.sqrt(white + 1e-23 / 500),
             "id_noise_n_5k": math.sqrt(white + 1e-23 / 5000), "device_gm_n_s": 4e-7}
    gamma, flicker, exponent = model_bench.device_noise(found, "n", 27.0)
    assert gamma == pytest.approx(0.6, rel=1e-6)
    assert exponent == pytest.approx(1.0, rel=1e-6)
    assert flicker == pytest.approx(1e-23 / 16e-14, rel=1e-6)


def test_device_noise_without_flicker_fails():
    found = {"id_noise_n_5meg": 1e-13, "id_noise_n_500": 1e-13, "id_noise_n_5k": 1e-13, "device_gm_n_s": 4e-7}
    with pytest.raises(MeasureError):
        model_bench.device_noise(found, "n", 27.0)


RUNS = """.subckt core_bank_runs VSS OUT2 VBN_SS
XCOUT2 OUT2 VSS cparasitic c=2.1f
XCVBN_SS VBN_SS VSS cparasitic c=1.3f
.ends core_bank_runs
"""


def test_load_parts_from_netlist():
    # wiring: 0.44259 + 1.66972 + 4.9177 + 0.01598 fF extracted on OUT2, OUT1's
    # 0.02609 fF left out, and the 2.1 fF estimated run to the bank
    print("reading C_BL and OUT2's wiring from the extracted core")
    width, length, wire = model_bench.load_parts((CASES / "model_pixel_core.spice").read_text(), RUNS)
    assert (width, length) == pytest.approx((4.75e-6, 4.75e-6), rel=1e-6, abs=0)
    assert wire == pytest.approx(9.14599e-15, rel=1e-5, abs=0)


def test_load_parts_without_load_fails():
    with pytest.raises(MeasureError, match="cap_cmim"):
        model_bench.load_parts((CASES / "model_pixel_core_no_load.spice").read_text(), RUNS)


def test_load_parts_without_runs_fails():
    with pytest.raises(MeasureError, match="core_bank_runs"):
        model_bench.load_parts((CASES / "model_pixel_core.spice").read_text(), "* no runs\n")


def test_parse_bench_figures():
    print("parsing the model bench's printed figures")
    levels, found = linearity.parse((CASES / "model_figures.txt").read_text())
    assert set(levels) == {"reset", "low"}
    assert levels["reset"].c_bl_f == pytest.approx(3.46038e-14, rel=1e-5)
    assert found["agreement_pct"] < 20


@pytest.mark.parametrize("case", ["model_figures_missing.txt", "model_figures_garbled.txt"])
def test_parse_bad_figures_fails(case):
    print(f"expecting {case} to fail")
    with pytest.raises(model.ModelError):
        linearity.parse((CASES / case).read_text())


def test_record_over_the_swing():
    print("building the CDS record from the tt figures")
    levels, found = linearity.parse((CASES / "model_figures.txt").read_text())
    rows = linearity.record(levels, found)
    assert len(rows) == 601
    assert rows[0]["code_difference"] == 0
    # 300 mV at the model's gain is about 601 codes, and t_d's change adds more
    assert 595 < rows[-1]["code_difference"] < 610
    assert all(row["in_window"] for row in rows)
    # the t_d shift grows with the step
    assert rows[-1]["t_d_shift_lsb"] > rows[300]["t_d_shift_lsb"] > 0


def test_device_sizes_from_netlist():
    print("reading the modelled devices' sizes from the extracted core")
    sizes = model_bench.device_sizes((CASES / "model_pixel_core.spice").read_text())
    assert {name: float(value) for name, value in sizes.items()} == pytest.approx(
        {"pair_w": 0.3e-6, "pair_l": 1e-6, "mirror_w": 0.5e-6, "mirror_l": 2e-6,
         "second_w": 0.3e-6, "second_l": 1.2e-6, "sink_w": 1e-6, "sink_l": 10e-6}, rel=1e-6, abs=0)


def test_device_sizes_without_mirror_fails():
    text = (CASES / "model_pixel_core.spice").read_text().replace(
        "VDD xcomparator_mir xcomparator_mir VDD", "VDD xcomparator_mir x VDD")
    with pytest.raises(MeasureError, match="gate xcomparator_mir"):
        model_bench.device_sizes(text)


def test_size_reads_spice_scale_letters():
    line = "X3 tail RAMP mir VSS sg13_lv_nmos w=0.5u l=2u pre_layout=0"
    assert model_bench.size(line, "w") == pytest.approx(0.5e-6)
    assert model_bench.size(line, "l") == pytest.approx(2e-6)
    assert model_bench.size("XC1 OUT2 VSS cap_cmim w=5600n l=5.6e-6", "w") == pytest.approx(5.6e-6)
    assert model_bench.size("XC1 OUT2 VSS cap_cmim w=5600n l=5.6e-6", "l") == pytest.approx(5.6e-6)


def test_size_fails_on_garbled_value():
    with pytest.raises(MeasureError):
        model_bench.size("X3 tail RAMP mir VSS sg13_lv_nmos w=0.5x l=2u", "w")
    with pytest.raises(MeasureError):
        model_bench.size("X3 tail RAMP mir VSS sg13_lv_nmos l=2u", "w")
