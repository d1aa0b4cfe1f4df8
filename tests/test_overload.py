"""Overload recovery tests"""

import numpy as np
import pytest

from lasso_notch.overload import ideal_code, main, recovery
from lasso_notch.waves import WaveformError, read_wave
from tests.ideal_modulator import run_modulator

PERIOD = 62.5e-9
VDD = 1.8
STEP = 0.2
CLOCKS = 50
BURST_END = 20


def write_wave(path, x1_steps, codes, common_mode=None, burst_level=1.41, tone_level=0.5):
    """Write a whole-circuit waveform with one x1, code and input value a clock.

    The strobe rises 2 ns into each clock, x1 changes 20 ns before each clock edge, and the
    code changes 32 ns into the clock that decided it, as the output register does.
    """
    time = np.arange(0, CLOCKS * PERIOD, 0.5e-9)
    clock = np.floor(time / PERIOD).astype(int)
    phase = time - clock * PERIOD
    if common_mode is None:
        common_mode = np.full(CLOCKS, VDD / 2)

    # Build the per-clock levels
    x1_clock = np.clip(np.floor((time + 20e-9) / PERIOD).astype(int), 0, CLOCKS - 1)
    code_clock = np.clip(np.floor((time - 32e-9) / PERIOD).astype(int), 0, CLOCKS - 1)
    x1 = np.asarray(x1_steps)[x1_clock] * STEP
    middle = np.asarray(common_mode)[x1_clock]
    code = np.asarray(codes)[code_clock]
    amplitude = np.where(clock < BURST_END, burst_level, tone_level) * 3.5 * STEP
    u = amplitude * np.sin(2 * np.pi * 6.4e6 * time)

    columns = {
        "time": time,
        "v(xdut.x1p)": middle + x1 / 2,
        "v(xdut.x1n)": middle - x1 / 2,
        "v(xdut.strobe)": np.where((phase > 2e-9) & (phase < 32e-9), VDD, 0.0),
        "v(inp)": VDD / 2 + u / 2,
        "v(inn)": VDD / 2 - u / 2,
    }
    for bit in range(3):
        columns[f"v(code{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def normal_run(recover_at, tone_gain=1.0):
    """x1 saturated at +6 steps with code 7 until recover_at, then the ideal loop on the -6 dBFS tone.

    tone_gain scales the input that the loop sees, so a gain below 1 gives a loop whose
    x1 and code agree but whose code carries too little of the tone.
    """
    clocks = np.arange(CLOCKS)
    u = 0.5 * 3.5 * np.sin(2 * np.pi * 6.4e6 * (clocks * PERIOD + 2e-9))
    x1, v = run_modulator(tone_gain * u)
    x1 = np.where(clocks < recover_at, 6.0, x1)
    codes = np.where(clocks < recover_at, 7, (v + 3.5).astype(int))
    return x1, codes


# Known answers


def test_ideal_code_thresholds():
    print("overload: the ideal quantizer codes -4 to +4 steps as 0 to 7")
    assert list(ideal_code(np.array([-5, -3.9, -0.1, 0.1, 2.5, 3.9, 5]))) == [0, 0, 3, 4, 6, 7, 7]


def test_recovery_known_answer(tmp_path):
    print("overload: x1 saturated until clock 24 recovers 4 clocks after the burst")
    path = tmp_path / "wave.txt"
    write_wave(path, *normal_run(24))
    clocks_after, error_db, _, _ = recovery(read_wave(path), VDD, BURST_END, prefix="xdut.")
    assert clocks_after == 4
    assert abs(error_db) < 0.5


def test_recovery_immediate(tmp_path):
    print("overload: a loop that stays normal recovers in 0 clocks")
    path = tmp_path / "wave.txt"
    write_wave(path, *normal_run(BURST_END))
    clocks_after, _, _, _ = recovery(read_wave(path), VDD, BURST_END)
    assert clocks_after == 0


def test_latched_common_mode_never_recovers(tmp_path, capsys):
    print("overload: x1's common mode held at 0.2 V reads as not recovered")
    path = tmp_path / "wave.txt"
    x1, codes = normal_run(24)
    write_wave(path, x1, codes, common_mode=np.full(CLOCKS, 0.2))
    assert main([str(path), "--burst-end", str(BURST_END), "--vdd", str(VDD)]) == 1
    assert "recovered = 0" in capsys.readouterr().out


def test_inverted_code_is_abnormal(tmp_path):
    print("overload: a code of the opposite sign to x1 is not normal operation")
    path = tmp_path / "wave.txt"
    x1, codes = normal_run(24)
    write_wave(path, x1, 7 - codes)
    clocks_after, _, _, _ = recovery(read_wave(path), VDD, BURST_END)
    assert clocks_after is None


def test_weak_tone_is_not_recovered(tmp_path):
    print("overload: a loop whose code carries the tone 4.4 dB low has not recovered")
    path = tmp_path / "wave.txt"
    write_wave(path, *normal_run(24, tone_gain=0.6))
    clocks_after, error_db, _, _ = recovery(read_wave(path), VDD, BURST_END)
    assert clocks_after is None
    assert -6 < error_db < -3


def test_command_prints_figures(tmp_path, capsys):
    print("overload: the command prints recovered and recovery_clocks")
    path = tmp_path / "wave.txt"
    write_wave(path, *normal_run(27))
    assert main([str(path), "--burst-end", str(BURST_END), "--vdd", str(VDD)]) == 0
    output = capsys.readouterr().out
    assert "recovered = 1" in output
    assert "recovery_clocks = 7" in output


# Bad input


def test_missing_file_fails(tmp_path):
    print("overload: a missing file fails")
    assert main([str(tmp_path / "absent.txt"), "--burst-end", "20", "--vdd", "1.8"]) == 1


def test_garbled_file_fails(tmp_path):
    print("overload: a garbled file fails")
    path = tmp_path / "wave.txt"
    path.write_text("time v(xdut.x1p)\n0 0.9\n1e-9 nine\n")
    assert main([str(path), "--burst-end", "20", "--vdd", "1.8"]) == 1


def test_missing_column_fails(tmp_path):
    print("overload: a file without the code columns fails")
    path = tmp_path / "wave.txt"
    write_wave(path, *normal_run(24))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-3]) for line in lines) + "\n")
    assert main([str(path), "--burst-end", "20", "--vdd", "1.8"]) == 1


def test_burst_end_without_burst_fails(tmp_path):
    print("overload: a burst end before which the input never exceeds full scale fails")
    path = tmp_path / "wave.txt"
    write_wave(path, *normal_run(24), burst_level=0.5)
    with pytest.raises(WaveformError, match="never exceeds"):
        recovery(read_wave(path), VDD, BURST_END)


def test_truncated_run_fails(tmp_path):
    print("overload: a run that ends too soon after the burst fails")
    path = tmp_path / "wave.txt"
    write_wave(path, *normal_run(24))
    with pytest.raises(WaveformError, match="follow the burst"):
        recovery(read_wave(path), VDD, 35)
