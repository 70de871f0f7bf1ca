import cmath
import math
import pathlib
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))

import regulator_post as post  # noqa: E402
from measure import MeasureError  # noqa: E402


def frequencies(start=1e3, stop=1e9, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def two_pole(gain, first, second):
    """Loop gain with poles at first and second Hz."""
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies()]


def analytic_margin(gain, first, second):
    """Crossover and phase margin of the two-pole loop by bisection on its magnitude."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / ((1 + 1j * middle / first) * (1 + 1j * middle / second))
        low, high = (middle, high) if abs(value) > 1 else (low, middle)
    value = gain / ((1 + 1j * low / first) * (1 + 1j * low / second))
    return low, 180 + math.degrees(cmath.phase(value))


# loop gain

def test_two_pole_margin():
    result = post.loop_figures(frequencies(), two_pole(1000, 1e3, 1e6))
    crossover, margin = analytic_margin(1000, 1e3, 1e6)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert result["crossover_mhz"] == pytest.approx(crossover * 1e-6, rel=0.01)
    assert result["loop_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(1000, 1e3, 1e6)[0])), abs=0.01)


def test_margin_falls_as_the_second_pole_comes_in():
    wide = post.loop_figures(frequencies(), two_pole(1000, 1e3, 4e6))["phase_margin_deg"]
    close = post.loop_figures(frequencies(), two_pole(1000, 1e3, 0.5e6))["phase_margin_deg"]
    assert wide > 70
    assert close < 40
    assert close == pytest.approx(analytic_margin(1000, 1e3, 0.5e6)[1], abs=0.3)


def test_margin_past_180_degrees_of_phase_is_unwrapped():
    # three poles: the phase passes -180 degrees before the crossover, so the margin is negative
    gain = [1e4 / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e5) ** 2 for f in frequencies()]
    assert post.loop_figures(frequencies(), gain)["phase_margin_deg"] < 0


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="not in phase"):
        post.loop_figures(frequencies(), [-value for value in two_pole(1000, 1e3, 1e6)])


def test_loop_without_gain_or_crossover_is_refused():
    with pytest.raises(MeasureError, match="not above 1"):
        post.loop_figures(frequencies(), two_pole(0.5, 1e3, 1e6))
    with pytest.raises(MeasureError, match="never falls"):
        post.loop_figures(frequencies(), [100 + 0j for _ in frequencies()])


def test_falling_frequencies_are_refused():
    with pytest.raises(MeasureError, match="rise"):
        post.loop_figures(list(reversed(frequencies())), two_pole(1000, 1e3, 1e6))


def write_loop(folder, gain, drop=None):
    lines = [" frequency v(legs) v(legs) v(sense) v(sense)"]
    for f, value in zip(frequencies(), gain):
        sense = 1.0 + 0.0j
        legs = -value * sense
        lines.append(f" {f:.8e} {legs.real:.10e} {legs.imag:.10e} {sense.real:.10e} {sense.imag:.10e}")
    if drop:
        lines = [line for line in lines if drop not in line]
    (folder / "regulator_loop.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, kind):
    return subprocess.run([sys.executable, str(BENCHES / "regulator_post.py"), kind], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_loop_file_through_the_script(tmp_path):
    write_loop(tmp_path, two_pole(1000, 1e3, 1e6))
    run = run_post(tmp_path, "loop")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["phase_margin_deg"]) == pytest.approx(analytic_margin(1000, 1e3, 1e6)[1], abs=0.3)


def test_loop_file_missing_or_garbled_fails(tmp_path):
    assert run_post(tmp_path, "loop").returncode == 1
    write_loop(tmp_path, two_pole(1000, 1e3, 1e6), drop="v(sense)")
    assert run_post(tmp_path, "loop").returncode == 1
    (tmp_path / "regulator_loop.txt").write_text(" frequency v(legs) v(legs) v(sense) v(sense)\n 1e3 nan 0 1 0\n 2e3 1 0 1 0\n")
    assert run_post(tmp_path, "loop").returncode == 1
    assert run_post(tmp_path, "unknown").returncode == 1


# start-up

def startup_table(delay_discharged, delay_precharged, final=1.57, supply=1.8, overshoot=0.0):
    """A supply ramp over 1 us and two nodes that settle exponentially after their own delays past 1.71 V."""
    times = [index * 2e-9 for index in range(2001)]
    reached = 1.71 / supply * 1e-6 if supply > 1.71 else 1e-6
    ramp = [min(supply, supply * time / 1e-6) for time in times]

    def node(delay):
        # exponential approach that enters the 0.25% band exactly at reached + delay
        band = 0.0025 * final
        start_error = final
        tau = delay / math.log(start_error / band) if delay > 0 else 1e-12
        values = []
        for time in times:
            error = start_error * math.exp(-(time - reached) / tau) if time >= reached else start_error
            values.append(final - error + overshoot * (time < reached + delay))
        return values

    return {"time": [times], "v(vdd_pad)": [ramp], "v(legs_discharged)": [node(delay_discharged)],
            "v(legs_precharged)": [node(delay_precharged)]}


def test_startup_known_delays_in_both_orders():
    result = post.startup_figures(startup_table(0.6e-6, 0.3e-6))
    assert result["startup_discharged_us"] == pytest.approx(0.6, abs=0.005)
    assert result["startup_precharged_us"] == pytest.approx(0.3, abs=0.005)
    assert result["startup_us"] == pytest.approx(0.6, abs=0.005)
    swapped = post.startup_figures(startup_table(0.3e-6, 0.6e-6))
    assert swapped["startup_us"] == pytest.approx(0.6, abs=0.005)
    assert result["level_discharged_v"] == pytest.approx(1.57, abs=1e-4)


def test_startup_counts_from_the_end_of_a_ramp_to_171():
    result = post.startup_figures(startup_table(0.4e-6, 0.4e-6, supply=1.71))
    assert result["startup_us"] == pytest.approx(0.4, abs=0.005)


def test_startup_node_still_moving_fails():
    table = startup_table(0.4e-6, 0.4e-6)
    table["v(legs_precharged)"][0] = [1.5 + 0.5 * time / 4e-6 for time in table["time"][0]]
    with pytest.raises(MeasureError, match="still moves"):
        post.startup_figures(table)


def test_startup_supply_that_never_rises_fails():
    table = startup_table(0.4e-6, 0.4e-6)
    table["v(vdd_pad)"][0] = [0.5 for _ in table["time"][0]]
    with pytest.raises(MeasureError, match="never reached"):
        post.startup_figures(table)


def test_startup_file_through_the_script(tmp_path):
    table = startup_table(0.5e-6, 0.2e-6)
    names = ["time", "v(vdd_pad)", "v(legs_discharged)", "v(legs_precharged)"]
    rows = zip(*(table[name][0] for name in names))
    text = " " + " ".join(names) + "\n" + "".join(" " + " ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)
    (tmp_path / "regulator_startup.txt").write_text(text)
    run = run_post(tmp_path, "startup")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["startup_us"]) == pytest.approx(0.5, abs=0.005)
    (tmp_path / "regulator_startup.txt").write_text(text.replace("v(legs_precharged)", "v(other)"))
    assert run_post(tmp_path, "startup").returncode == 1


# settling after a change of code

CODES = [0, 0, 0, 64, 64, 64, 127, 127, 127, 64, 0]


def settling_log(errors_ps=None, lsb_ps=25.0):
    """Deck output with T(code) = 4 ns + code LSB, and errors in ps on chosen samples."""
    errors_ps = errors_ps or {}
    lines = ["Note: some ngspice output"]
    for index, code in enumerate(CODES):
        delay = 4.0 + code * lsb_ps * 1e-3 + errors_ps.get(index, 0.0) * 1e-3
        lines.append(f"sample {index} code {code} delay_ns {delay}")
    return "\n".join(lines) + "\n"


def test_settling_known_errors_in_both_orders():
    result = post.settling_figures(post.parse_samples(settling_log({3: 5.0, 9: -2.5})))
    assert result["lsb_ps"] == pytest.approx(25.0)
    assert result["change_0_to_64_lsb"] == pytest.approx(0.2)
    assert result["change_127_to_64_lsb"] == pytest.approx(-0.1)
    assert result["settling_error_lsb"] == pytest.approx(0.2)
    swapped = post.settling_figures(post.parse_samples(settling_log({3: -2.5, 9: 5.0})))
    assert swapped["settling_error_lsb"] == pytest.approx(0.2)
    assert swapped["change_127_to_64_lsb"] == pytest.approx(0.2)


def test_settling_error_on_the_last_change_and_the_lsb_scale():
    result = post.settling_figures(post.parse_samples(settling_log({10: 12.5}, lsb_ps=50.0)))
    assert result["change_64_to_0_lsb"] == pytest.approx(0.25)
    assert result["settling_error_lsb"] == pytest.approx(0.25)


def test_settling_refuses_missing_or_garbled_samples():
    with pytest.raises(MeasureError, match="sample 4 missing"):
        post.parse_samples(settling_log().replace("sample 4 code 64", "sample 44 code 64"))
    with pytest.raises(MeasureError, match="no delay"):
        post.parse_samples(settling_log().replace("delay_ns 5.6", "delay_ns -1"))
    with pytest.raises(MeasureError, match="no samples"):
        post.parse_samples("nothing here\n")
    with pytest.raises(MeasureError, match="never held"):
        post.settling_figures([(0, 4.0), (0, 4.0), (0, 4.0), (127, 7.0), (127, 7.0)])
    with pytest.raises(MeasureError, match="not above"):
        post.settling_figures([(0, 7.0), (0, 7.0), (0, 7.0), (127, 4.0), (127, 4.0), (127, 4.0)])


def test_settling_through_the_script(tmp_path):
    (tmp_path / "run.log").write_text(settling_log({6: 2.0}))
    run = run_post(tmp_path, "settling")
    assert run.returncode == 0, run.stderr
    assert "settling_error_lsb = 0.0800" in run.stdout
    (tmp_path / "run.log").unlink()
    assert run_post(tmp_path, "settling").returncode == 1
