import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import waveform  # noqa: E402

PERIOD = 500e-9


def clock(time):
    return np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def first_order(time, target, tau):
    """Exact response of a first-order lag to a piecewise-constant target."""
    output = np.empty_like(target)
    output[0] = target[0]
    for index in range(1, len(time)):
        decay = np.exp(-(time[index] - time[index - 1]) / tau)
        output[index] = target[index - 1] + (output[index - 1] - target[index - 1]) * decay
    return output


# READING

def test_load_reads_pairs_of_columns(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    write_wrdata(tmp_path / "a.txt", time, time * 2, time * 3)
    loaded, vectors = waveform.load(tmp_path / "a.txt", ["A", "B"])
    assert np.allclose(vectors["A"], time * 2)
    assert np.allclose(vectors["B"], time * 3)


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(waveform.MeasureError):
        waveform.load(tmp_path / "none.txt", ["A"])


def test_load_garbled_file_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("Error: vector OUT not found\n" * 20)
    with pytest.raises(waveform.MeasureError):
        waveform.load(tmp_path / "bad.txt", ["A"])


def test_load_wrong_column_count_fails(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    write_wrdata(tmp_path / "a.txt", time, time)
    with pytest.raises(waveform.MeasureError):
        waveform.load(tmp_path / "a.txt", ["A", "B"])


def test_load_truncated_file_fails(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    write_wrdata(tmp_path / "a.txt", time, time)
    text = (tmp_path / "a.txt").read_text().splitlines()
    (tmp_path / "a.txt").write_text("\n".join(text[:-1] + [text[-1].split()[0]]) + "\n")
    with pytest.raises(waveform.MeasureError):
        waveform.load(tmp_path / "a.txt", ["A"])


# SETTLING

def stepped_run(tau_up, tau_down):
    time = np.arange(0, 12e-6, 1e-9)
    source = np.where((time >= 4e-6) & (time < 8e-6), 0.3, 0.1)
    tau = np.where(source > 0.2, tau_up, tau_down)
    output = np.empty_like(source)
    output[0] = 0.1
    for index in range(1, len(time)):
        decay = np.exp(-1e-9 / tau[index])
        output[index] = source[index] + (output[index - 1] - source[index]) * decay
    return time, source, output


def test_settling_time_of_a_known_exponential():
    time, source, output = stepped_run(0.2e-6, 0.1e-6)
    results = waveform.settling_times(time, source, output, clock(time))
    assert len(results) == 2
    (up_edge, up_size, up_time), (down_edge, down_size, down_time) = results
    assert up_edge == pytest.approx(4e-6, abs=2e-9) and up_size == pytest.approx(0.2)
    assert down_edge == pytest.approx(8e-6, abs=2e-9) and down_size == pytest.approx(-0.2)
    assert up_time == pytest.approx(0.2e-6 * np.log(100), rel=0.01)
    assert down_time == pytest.approx(0.1e-6 * np.log(100), rel=0.01)


def test_settling_worst_in_both_orders():
    for tau_up, tau_down in ((0.2e-6, 0.1e-6), (0.1e-6, 0.2e-6)):
        time, source, output = stepped_run(tau_up, tau_down)
        results = waveform.settling_times(time, source, output, clock(time))
        worst = max(settled for _, _, settled in results)
        assert worst == pytest.approx(0.2e-6 * np.log(100), rel=0.01)


def test_output_that_never_settles_fails():
    time, source, output = stepped_run(0.2e-6, 0.1e-6)
    output = output + 0.01 * (time > 8e-6) * np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(waveform.MeasureError, match="does not settle"):
        waveform.settling_times(time, source, output, clock(time))


def test_output_settling_inside_the_final_window_fails():
    # Settled 3.2 us into a 4 us level, within the last two periods that give its final value
    time, source, output = stepped_run(0.2e-6, 0.1e-6)
    output = output + 0.01 * ((time > 4e-6) & (time < 7.2e-6))
    with pytest.raises(waveform.MeasureError, match="does not settle"):
        waveform.settling_times(time, source, output, clock(time))


def test_output_settling_just_before_the_final_window_passes():
    time, source, output = stepped_run(0.2e-6, 0.1e-6)
    output = output + 0.01 * ((time > 4e-6) & (time < 6.9e-6))
    results = waveform.settling_times(time, source, output, clock(time))
    assert results[0][2] == pytest.approx(2.9e-6, abs=2e-9)



def glitch_train(time, height, start, stop):
    """A 20 ns rectangular glitch of the given height after every rising clock edge in [start, stop)."""
    phase = time % PERIOD
    return np.where((time >= start) & (time < stop) & (phase >= PERIOD / 2) & (phase < PERIOD / 2 + 20e-9),
                    height, 0.0)


def test_level_excursion_of_a_known_glitch():
    time, source, output = stepped_run(0.2e-6, 0.1e-6)
    output = output + glitch_train(time, 1.5e-3, 8e-6, 12e-6)
    results = waveform.level_excursions(time, source, output, clock(time))
    assert len(results) == 2
    assert results[0][1] < 1e-5
    # The mean over two periods holds 80 ns of the 1.5 mV glitch, so the move about it is 1.26 mV.
    assert results[1][1] == pytest.approx(1.5e-3 * (1 - 40e-9 / (2 * PERIOD)), rel=0.01)


def test_level_excursion_worst_in_both_orders():
    for first, second in ((1.0e-3, 0.4e-3), (0.4e-3, 1.0e-3)):
        time, source, output = stepped_run(0.2e-6, 0.1e-6)
        output = output - glitch_train(time, first, 4e-6, 8e-6) - glitch_train(time, second, 8e-6, 12e-6)
        results = waveform.level_excursions(time, source, output, clock(time))
        worst = max(excursion for _, excursion in results)
        assert worst == pytest.approx(1.0e-3 * (1 - 40e-9 / (2 * PERIOD)), rel=0.01)


def test_level_excursion_without_step_fails():
    time = np.arange(0, 4e-6, 1e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.level_excursions(time, np.full_like(time, 0.6), np.full_like(time, 0.6), clock(time))


def test_no_step_fails():
    time = np.arange(0, 4e-6, 1e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.settling_times(time, np.full_like(time, 0.6), np.full_like(time, 0.6), clock(time))


# RIPPLE

def alternating_run(tau, step):
    time = np.arange(0, 20 * PERIOD, 1e-9)
    phase_p = np.where((time // PERIOD) % 2 == 0, 1.2, 0.0)
    target = 0.1 + step * (phase_p > 0.6)
    return time, phase_p, first_order(time, target, tau)


def test_ripple_of_a_square_difference():
    time, phase_p, output = alternating_run(1e-12, 4e-3)
    assert waveform.pq_ripple(time, output, clock(time), phase_p) == pytest.approx(4e-3, rel=0.01)


def test_ripple_keeps_the_full_exponential_step():
    tau = 133e-9
    time, phase_p, output = alternating_run(tau, 4e-3)
    expected = 4e-3 * np.tanh(PERIOD / (2 * tau))
    assert waveform.pq_ripple(time, output, clock(time), phase_p) == pytest.approx(expected, rel=0.02)


def test_ripple_ignores_a_disturbance_common_to_both_paths():
    time, phase_p, output = alternating_run(1e-12, -3e-3)
    spike = 0.02 * np.exp(-(time % PERIOD) / 5e-9)
    assert waveform.pq_ripple(time, output + spike, clock(time), phase_p) == pytest.approx(3e-3, rel=0.01)


def test_ripple_with_too_few_periods_fails():
    time = np.arange(0, 6 * PERIOD, 1e-9)
    phase_p = np.where((time // PERIOD) % 2 == 0, 1.2, 0.0)
    with pytest.raises(waveform.MeasureError):
        waveform.pq_ripple(time, np.zeros_like(time), clock(time), phase_p)


# DISTORTION

def test_thd_of_known_harmonics():
    frequency = 20e3
    time = np.linspace(0, 150e-6, 30001)
    phase = 2 * np.pi * frequency * time
    output = 0.6 + 0.45 * np.sin(phase) + 0.0045 * np.sin(2 * phase) + 0.45 * 10 ** (-50 / 20) * np.cos(3 * phase)
    expected = 20 * np.log10(np.hypot(0.01, 10 ** (-50 / 20)))
    assert waveform.thd_dbc(time, output, frequency, 50e-6, 2) == pytest.approx(expected, abs=0.05)


def test_harmonic_table_amplitudes_and_phases():
    # OUT = A1 cos(wt - 30 deg) + A2 cos(2 (wt - 30 deg) + 90 deg) + A3 cos(3 (wt - 30 deg) + 180 deg):
    # the phases against the fundamental must not depend on where the fundamental starts.
    frequency = 2e3
    time = np.linspace(0, 1e-3, 40001)
    phase = 2 * np.pi * frequency * time - np.radians(30)
    output = 0.6 + 0.45 * np.cos(phase) + 1e-3 * np.cos(2 * phase + np.pi / 2) - 0.5e-3 * np.cos(3 * phase)
    fundamental, rows = waveform.harmonic_table(time, output, frequency, 0.5e-3, 1)
    assert fundamental == pytest.approx(0.45, rel=1e-4)
    assert rows[2][0] == pytest.approx(1e-3, rel=1e-3)
    assert rows[2][1] == pytest.approx(20 * np.log10(1e-3 / 0.45), abs=0.01)
    assert rows[2][2] == pytest.approx(90, abs=0.2)
    assert rows[3][0] == pytest.approx(0.5e-3, rel=1e-3)
    assert abs(rows[3][2]) == pytest.approx(180, abs=0.2)
    assert rows[4][0] < 1e-7 and rows[5][0] < 1e-7


def test_post_thd_follows_the_deck_frequency(tmp_path):
    frequency = 2e3
    time = np.linspace(0, 7e-6 + 1 / frequency, 20001)
    phase = 2 * np.pi * frequency * time
    output = 0.6 + 0.45 * np.sin(phase) + 0.45e-3 * np.sin(2 * phase)
    np.savetxt(tmp_path / "thd.txt", np.column_stack((time, output)))
    (tmp_path / "thd_fsig.txt").write_text("2000\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "thd"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["thd_dbc"]) == pytest.approx(-60, abs=0.05)
    assert float(figures["h2_dbc"]) == pytest.approx(-60, abs=0.05)
    # sin(2 wt) against sin(wt) is cos(2 wt' + 90 deg) against cos(wt') in the cosine convention.
    assert float(figures["h2_deg"]) == pytest.approx(90, abs=0.5)


def test_post_thd_without_frequency_file_fails(tmp_path):
    time = np.linspace(0, 57e-6, 5001)
    np.savetxt(tmp_path / "thd.txt", np.column_stack((time, np.sin(2 * np.pi * 20e3 * time))))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "thd"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0 and "thd_fsig.txt" in result.stderr


def test_thd_window_outside_the_run_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(waveform.MeasureError):
        waveform.thd_dbc(time, np.sin(time), 20e3, 50e-6, 2)


# COMMAND LINE

def test_post_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "settle"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_post_prints_the_figure(tmp_path):
    time, source, output = stepped_run(0.2e-6, 0.1e-6)
    step = slice(None, None, 5)
    write_wrdata(tmp_path / "settle.txt", time[step], source[step], output[step], clock(time)[step])
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "settle"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figure = [line for line in result.stdout.splitlines() if line.startswith("ts_us = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(0.921, rel=0.02)


# PRE-CHARGE EXCURSION

def test_edge_excursion_of_a_known_spike():
    time = np.arange(0, 12 * PERIOD, 0.5e-9)
    spike = np.zeros_like(time)
    for edge in np.arange(PERIOD / 2, 12 * PERIOD, PERIOD):
        spike += np.where(time >= edge, 3e-3 * np.exp(-(time - edge) / 20e-9), 0.0)
    level = 0.1 + 1e-3 * ((time // PERIOD) % 2)
    # The spike may start one 0.5 ns sample late, which takes 2.5% off its peak.
    assert waveform.edge_excursion(time, level + spike, clock(time)) == pytest.approx(3e-3, rel=0.03)


def test_edge_excursion_ignores_rising_edges():
    time = np.arange(0, 12 * PERIOD, 0.5e-9)
    spike = np.zeros_like(time)
    for edge in np.arange(0, 12 * PERIOD, PERIOD):
        spike += np.where(time >= edge, -5e-3 * np.exp(-(time - edge) / 20e-9), 0.0)
    assert waveform.edge_excursion(time, 0.1 + spike, clock(time)) < 1e-4


def test_edge_excursion_with_too_few_edges_fails():
    time = np.arange(0, 3 * PERIOD, 0.5e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.edge_excursion(time, np.zeros_like(time), clock(time))
