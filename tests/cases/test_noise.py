import math
import pathlib
import statistics
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from model import noise  # noqa: E402

BOLTZMANN_T = 1.380649e-23 * 300.0


def log_sweep(low, high, per_decade=10):
    return noise.band_grid(low, high, per_decade)


def test_white_density_over_a_band():
    freqs = log_sweep(1.0, 1e11)
    assert noise.band_power(freqs, [4e-24] * len(freqs), 1e3, 1e9) == pytest.approx(4e-24 * (1e9 - 1e3), rel=1e-3)


def test_flicker_density_over_a_band():
    freqs = log_sweep(1.0, 1e11)
    power = noise.band_power(freqs, [1e-18 / f for f in freqs], 10.0, 1e7)
    assert power == pytest.approx(1e-18 * math.log(1e6), rel=1e-3)


def test_single_pole_spectrum_integrates_to_kt_over_c():
    resistance, farad = 10e3, 100e-15
    pole = 1 / (2 * math.pi * resistance * farad)
    freqs = log_sweep(1.0, 1e14, 20)
    psd = [4 * BOLTZMANN_T * resistance / (1 + (f / pole) ** 2) for f in freqs]
    assert noise.band_power(freqs, psd, 1.0, 1e14) == pytest.approx(BOLTZMANN_T / farad, rel=0.01)


def test_white_current_on_a_ramp_gives_half_its_density_times_the_window():
    freqs = log_sweep(1.0, 1e11)
    for length in (50e-12, 5e-9):
        variance = noise.charge_variance(freqs, [2e-24] * len(freqs), length)
        assert variance == pytest.approx(2e-24 * length / 2, rel=0.02)


def test_flicker_on_a_ramp_grows_with_the_log_of_the_band():
    freqs = log_sweep(1.0, 1e11)
    length = 1e-9
    psd = [1e-16 / f for f in freqs]
    wide = noise.charge_variance(freqs, psd, length, low=1.0)
    narrow = noise.charge_variance(freqs, psd, length, low=1e3)
    assert wide - narrow == pytest.approx(1e-16 * length ** 2 * math.log(1e3), rel=0.01)


def test_ramp_figure_matches_the_formula_and_the_slew():
    # sigma_v^2 = S_i T / (2 C^2), sigma_t = sigma_v / slew
    freqs = log_sweep(1.0, 1e11)
    current_psd, length, farad, slew = 1e-24, 5e-9, 200e-15, 0.2e9
    sigma_v = math.sqrt(noise.charge_variance(freqs, [current_psd] * len(freqs), length)) / farad
    assert sigma_v == pytest.approx(math.sqrt(current_psd * length / 2) / farad, rel=0.02)
    assert noise.timing_sigma(sigma_v, slew) == pytest.approx(sigma_v / 0.2e9)


def test_timing_from_a_known_slew():
    assert noise.timing_sigma(1e-3, 1e9) == pytest.approx(1e-12)
    assert noise.timing_sigma(1e-3, -2e9) == pytest.approx(0.5e-12)
    with pytest.raises(noise.NoiseError):
        noise.timing_sigma(1e-3, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.timing_sigma(float("nan"), 1e9)


def test_quadrature_sum():
    assert noise.quadrature([3e-12, 4e-12]) == pytest.approx(5e-12)
    assert noise.quadrature([1.0] * 8) == pytest.approx(math.sqrt(8))
    for bad in ([3e-12, -4e-12], [float("nan")], []):
        with pytest.raises(noise.NoiseError):
            noise.quadrature(bad)


def test_width_factor_is_ten_to_ninety_percent_of_a_gaussian():
    assert noise.WIDTH_FACTOR == pytest.approx(2 * statistics.NormalDist().inv_cdf(0.9), abs=1e-3)
    # 2 ps over 10 ps/mV is 0.2 mV of sigma
    assert noise.transition_width(2e-12, -1e-8) == pytest.approx(2.563 * 0.2e-3)
    with pytest.raises(noise.NoiseError):
        noise.transition_width(2e-12, 0.0)


def test_capacitance_from_a_lossy_node():
    farad, conductance = 30e-15, 2e-5
    freqs = log_sweep(1e6, 1e11)
    outputs = [1 / math.hypot(conductance, 2 * math.pi * f * farad) for f in freqs]
    assert noise.capacitance(freqs, [1.0] * len(freqs), outputs) == pytest.approx(farad, rel=0.01)


def test_edge_crossing_and_slew_of_both_directions():
    times = [index * 1e-12 for index in range(400)]
    rising = [min(1.8, max(0.0, (t - 100e-12) * 9e9)) for t in times]
    falling = [1.8 - value for value in rising]
    time, slew = noise.edge_crossing(times, rising, 1.8, True)
    assert time == pytest.approx(200e-12, abs=1e-14)
    assert slew == pytest.approx(9e9, rel=1e-6)
    time, slew = noise.edge_crossing(times, falling, 1.8, False)
    assert time == pytest.approx(200e-12, abs=1e-14)
    assert slew == pytest.approx(-9e9, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.edge_crossing(times, rising, 1.8, False)


def test_ramp_slope():
    times = [index * 1e-11 for index in range(1000)]
    ramp = [0.2e9 * t for t in times]
    assert noise.slope_at(times, ramp, 5e-9) == pytest.approx(0.2e9)


def sigmas_with(din):
    values = {("edge", node): 0.0 for node, _ in noise.P_DRIVER + noise.LINE_EDGES + noise.LANE_CLOCK}
    values.update({(kind, noise.stage_nodes(stage)[0]): 1e-12 for stage in noise.STAGES
                   for kind in ("ramp", "sampled")})
    for lane in range(noise.LANES):
        values[("ramp", f"ds{lane}")] = 3e-12
        values[("sampled", f"ds{lane}")] = 4e-12
        values[("edge", f"xlane{lane}.din")] = din[lane]
    return values


def test_figures_sum_their_parts():
    figures = noise.aggregate(sigmas_with([1e-12] * noise.LANES), range(noise.LANES))
    assert figures["sense_s"] == pytest.approx([5e-12] * noise.LANES)
    assert figures["line_s"] == pytest.approx(4e-12)
    assert figures["flip_flop_s"] == pytest.approx(1e-12)


def test_flip_flop_takes_the_worst_deciding_lane_in_either_order():
    rising = [1e-12, 2e-12, 3e-12, 4e-12, 9e-12, 9e-12, 9e-12]
    assert noise.aggregate(sigmas_with(rising), [0, 1, 2, 3])["flip_flop_s"] == pytest.approx(4e-12)
    falling = list(reversed(rising))
    assert noise.aggregate(sigmas_with(falling), [3, 4, 5, 6])["flip_flop_s"] == pytest.approx(4e-12)
    with pytest.raises(noise.NoiseError):
        noise.aggregate(sigmas_with(rising), [])


SPECTRUM = """frequency inoise_spectrum onoise_spectrum
 1.0e+00 1.3e-09 8.4e-06
 1.0e+01 5.1e-10 3.2e-05
 1.0e+02 1.9e-10 1.1e-04
"""


def test_spectrum_is_read(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(SPECTRUM)
    freqs, inputs, outputs = noise.read_spectrum(path)
    assert freqs == [1.0, 10.0, 100.0]
    assert inputs[1] == pytest.approx(5.1e-10)
    assert outputs[2] == pytest.approx(1.1e-4)


@pytest.mark.parametrize("text", [
    "",
    SPECTRUM.replace("5.1e-10", "five"),
    SPECTRUM.replace("5.1e-10", "-nan"),
    SPECTRUM.replace("5.1e-10", "-5.1e-10"),
    SPECTRUM.replace(" 1.0e+01 5.1e-10 3.2e-05\n", " 1.0e+01 5.1e-10\n"),
    SPECTRUM.replace("inoise_spectrum", "onoise_total"),
    SPECTRUM.replace("1.0e+02", "1.0e+00"),
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "spectrum.txt")


TERMS = """inoise_total = 6.440147e-07
inoise_total.m.xm.msky130_fd_pr__nfet_01v8.id = 6.246977e-07
inoise_total.m.xm.msky130_fd_pr__nfet_01v8.igb = 0.000000e+00
onoise_total = 3.618700e-02
"""


def test_noise_terms_pass_when_every_one_is_a_number(tmp_path):
    path = tmp_path / "terms.txt"
    path.write_text(TERMS)
    assert noise.check_terms(path) == 4


@pytest.mark.parametrize("text", [
    # what the kit's fully-on nfet_g5v0d10v5 gives: its thermal term is negative, printed as nan
    TERMS + "onoise_total.m.xm.msky130_fd_pr__nfet_g5v0d10v5.id = -nan\n",
    TERMS.replace("6.246977e-07", "-6.246977e-07"),
    TERMS.replace("6.246977e-07", "inf"),
    TERMS.replace("6.246977e-07", "garbage"),
    "no terms here\n",
])
def test_bad_noise_terms_fail(tmp_path, text):
    path = tmp_path / "terms.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.check_terms(path)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.check_terms(tmp_path / "terms.txt")
    probe = ("ramp", "ds3", 5e-9, 0.2e9, 5e-9)
    with pytest.raises(noise.NoiseError):
        noise.noise_charge(tmp_path, "lane3", probe)


def test_log_must_name_the_sparse_solver():
    noise.check_log("Using SPARSE 1.3 as Direct Linear Solver\n", "deck")
    with pytest.raises(noise.NoiseError):
        noise.check_log("Using KLU as Direct Linear Solver\n", "deck")
    with pytest.raises(noise.NoiseError):
        noise.check_log("No. of Data Rows : 56\n", "deck")
    with pytest.raises(noise.NoiseError):
        noise.check_log("Using SPARSE 1.3 as Direct Linear Solver\nError: no such vector v(ds3)\n", "deck")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.timing_noise(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 64, 1.74, 1.8)


def test_code_out_of_range_fails():
    assert noise.code_bits(65) == [1, 0, 0, 0, 0, 0, 1]
    with pytest.raises(noise.NoiseError):
        noise.code_bits(128)


def test_timing_from_a_noise_charge_and_the_charging_current():
    # 1 fC against 10 uA is 100 ps; at 0.2 V/ns the node holds 50 fF, so the charge is 20 mV there
    sigma_t, sigma_v = noise.edge_timing(1e-15, 10e-6, 0.2e9)
    assert sigma_t == pytest.approx(100e-12)
    assert sigma_v == pytest.approx(20e-3)
    sigma_t, sigma_v = noise.edge_timing(1e-15, -20e-6, -0.2e9)
    assert sigma_t == pytest.approx(50e-12)
    assert sigma_v == pytest.approx(10e-3)
    for current, slew in ((10e-6, -0.2e9), (0.0, 0.2e9), (float("nan"), 0.2e9)):
        with pytest.raises(noise.NoiseError):
            noise.edge_timing(1e-15, current, slew)


def test_currents_are_read_for_every_probe(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("i(lhold_ds3) = 4.060700e-05\ni(lhold_xlane3_din) = -3.029100e-05\n")
    currents = noise.read_currents(path, ["ds3", "xlane3.din"])
    assert currents == {"ds3": pytest.approx(4.0607e-5), "xlane3.din": pytest.approx(-3.0291e-5)}
    with pytest.raises(noise.NoiseError):
        noise.read_currents(path, ["ds3", "ds4"])
    path.write_text("i(lhold_ds3) = nan\n")
    with pytest.raises(noise.NoiseError):
        noise.read_currents(path, ["ds3"])
    with pytest.raises(noise.NoiseError):
        noise.read_currents(tmp_path / "absent.txt", ["ds3"])
