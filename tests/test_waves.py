"""Waveform sampling, settling and start-up tests"""

import numpy as np
import pytest

from lasso_notch.settle import settling_time
from lasso_notch.startup import clear_common_mode, ready_cycles
from lasso_notch.waves import WaveformError, crossings, modulator_samples, output_codes, read_wave

PERIOD = 62.5e-9
VDD = 1.8


def write_wave(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def pulse(time, start, width, period=PERIOD, high=VDD):
    """A train of pulses with 0.2 ns edges."""
    phase = np.mod(time - start, period)
    rise = np.clip(phase / 0.2e-9, 0, 1)
    fall = np.clip((phase - width) / 0.2e-9, 0, 1)
    return high * (rise - fall)


# File reading


def test_read_wave_round_trip(tmp_path):
    print("waves: a written file reads back")
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-6, 11)
    write_wave(path, {"time": time, "v(a)": 2 * time})
    wave = read_wave(path)
    assert np.allclose(wave["v(a)"], 2 * time)


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("time v(a)\n0 1\n1e-9\n", "columns"),
    ("time v(a)\n0 1\n1e-9 x\n", "could not convert"),
    ("time v(a)\n0 1\n0 2\n", "does not increase"),
    ("v(a) time\n0 1\n1 2\n", "header"),
])
def test_read_wave_rejects_garbled(tmp_path, text, message):
    print(f"waves: a garbled file fails ({message})")
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wave(path)


def test_read_wave_missing_file(tmp_path):
    print("waves: a missing file fails")
    with pytest.raises(WaveformError):
        read_wave(tmp_path / "absent.txt")


def test_crossings_direction():
    print("waves: rising and falling crossings are told apart")
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * np.pi * time / 4)
    assert crossings(time, value, 0.5, True) == pytest.approx([1 / 3], abs=1e-3)
    assert crossings(time, value, 0.5, False) == pytest.approx([5 / 3], abs=1e-3)


# Settling


def test_settling_of_exponential():
    print("settle: tau = 3 ns settles to 0.1% in 3 ns * ln(1000)")
    time = np.linspace(0, 100e-9, 100001)
    tau = 3e-9
    value = np.where(time < 5e-9, -0.3, 0.5 - 0.8 * np.exp(-(time - 5e-9) / tau))
    settle, step = settling_time(time, value, 5e-9, 99e-9, 1e-3)
    assert step == pytest.approx(0.8, rel=1e-4)
    assert settle == pytest.approx(tau * np.log(1000), rel=0.01)
    print("settle: a falling step gives the same time")
    settle_down, step_down = settling_time(time, -value, 5e-9, 99e-9, 1e-3)
    assert settle_down == pytest.approx(settle, rel=1e-6)
    assert step_down == pytest.approx(-0.8, rel=1e-4)
    print("settle: twice the time constant doubles the time")
    slow = np.where(time < 5e-9, -0.3, 0.5 - 0.8 * np.exp(-(time - 5e-9) / (2 * tau)))
    assert settling_time(time, slow, 5e-9, 99e-9, 1e-3)[0] == pytest.approx(2 * settle, rel=0.01)


def test_settling_of_ringing_step():
    print("settle: a ringing step is timed at its last exit from the band")
    time = np.linspace(0, 60e-9, 60001)
    elapsed = np.clip(time - 5e-9, 0, None)
    value = np.where(time < 5e-9, 0.0, 1 - np.exp(-elapsed / 4e-9) * np.cos(2 * np.pi * elapsed / 6e-9))
    settle, _ = settling_time(time, value, 5e-9, 59e-9, 1e-3)
    envelope = 4e-9 * np.log(1000)
    assert envelope - 3e-9 < settle <= envelope


def test_settling_from_a_settled_reference():
    print("settle: a slow tail reads short against the window's end, not against a settled reference")
    time = np.linspace(0, 100e-9, 100001)
    value = np.where(time < 5e-9, 0.0, 1 - 0.9 * np.exp(-(time - 5e-9) / 1e-9) - 0.1 * np.exp(-(time - 5e-9) / 8e-9))
    short, _ = settling_time(time, value, 5e-9, 32e-9, 1e-3)
    settled, step = settling_time(time, value, 5e-9, 80e-9, 1e-3, reference=99e-9)
    assert step == pytest.approx(1.0, rel=1e-6)
    assert settled == pytest.approx(8e-9 * np.log(100), rel=0.01)
    assert short < settled - 5e-9
    print("settle: a step still outside its band at the window's end fails")
    with pytest.raises(WaveformError, match="still outside"):
        settling_time(time, value, 5e-9, 32e-9, 1e-3, reference=99e-9)
    print("settle: a reference inside the window fails")
    with pytest.raises(WaveformError, match="reference"):
        settling_time(time, value, 5e-9, 80e-9, 1e-3, reference=50e-9)


def test_settling_without_step_fails():
    print("settle: a flat waveform fails")
    time = np.linspace(0, 1e-8, 11)
    with pytest.raises(WaveformError):
        settling_time(time, np.ones(11), 1e-9, 9e-9, 1e-3)


# Whole-circuit sampling


def synthetic_run(clocks=12):
    """Phases, strobe, latches, x1 and u of a run whose per-clock values are known."""
    time = np.arange(0, clocks * PERIOD, 0.05e-9)
    p1 = pulse(time, 1.5e-9, 27.8e-9)
    p2 = pulse(time, 32.75e-9, 27.8e-9)
    strobe = VDD - pulse(time, 32.75e-9, 28.5e-9)
    index = np.floor(time / PERIOD).astype(int)
    x1_values = 0.05 * np.arange(clocks) - 0.2
    u_values = 0.01 * np.arange(clocks)
    ones_values = np.arange(clocks) % 8
    # x1 changes in phase 2 of each clock and holds through the strobe
    x1 = x1_values[np.clip(index - (np.mod(time, PERIOD) < 32.75e-9), 0, None)]
    u = u_values[index]
    columns = {"time": time, "v(xdut.p1)": p1, "v(xdut.p2)": p2, "v(xdut.strobe)": strobe,
               "v(xdut.x1p)": VDD / 2 + x1 / 2, "v(xdut.x1n)": VDD / 2 - x1 / 2,
               "v(inp)": VDD / 2 + u / 2, "v(inn)": VDD / 2 - u / 2}
    for bit in range(7):
        columns[f"v(xdut.therm{bit})"] = VDD * (ones_values[index] > bit)
    for bit in range(3):
        columns[f"v(code{bit})"] = VDD * ((ones_values[index] >> bit) & 1)
    return columns, x1_values, u_values, ones_values


def test_modulator_samples_align(tmp_path):
    print("waves: per-clock samples line up with the clock that dumps them")
    columns, x1_values, u_values, ones_values = synthetic_run()
    path = tmp_path / "wave.txt"
    write_wave(path, columns)
    samples = modulator_samples(read_wave(path), VDD)
    # Row k is clock k + 1, whose x1 was set in phase 2 of clock k
    count = len(samples)
    assert samples[:, 0] == pytest.approx(x1_values[:count], abs=1e-9)
    assert samples[:, 1] == pytest.approx((ones_values[1:count + 1] - 3.5) * 0.2, abs=1e-9)
    assert samples[:, 2] == pytest.approx(u_values[1:count + 1], abs=1e-6)


def test_output_codes_read_each_clock(tmp_path):
    print("waves: output codes are read once a clock")
    columns, _, _, ones_values = synthetic_run()
    path = tmp_path / "wave.txt"
    write_wave(path, columns)
    codes = output_codes(read_wave(path))
    assert list(codes) == list(ones_values[:len(codes)])


def test_modulator_samples_missing_column(tmp_path):
    print("waves: a run without the strobe fails")
    columns, _, _, _ = synthetic_run()
    del columns["v(xdut.strobe)"]
    path = tmp_path / "wave.txt"
    write_wave(path, columns)
    with pytest.raises(WaveformError, match="strobe"):
        modulator_samples(read_wave(path), VDD)


# Start-up


def startup_run(ready_clock, clocks=20):
    """A run whose common mode settles at a known clock."""
    time = np.arange(0, clocks * PERIOD, 0.1e-9)
    index = np.floor(time / PERIOD).astype(int)
    offset = np.where(index < ready_clock, 0.3, 0.0)
    return {"time": time, "v(vdd)": np.minimum(time / 200e-9, 1) * VDD,
            "v(xdut.strobe)": VDD - pulse(time, 32.75e-9, 28.5e-9),
            "v(xdut.vcm)": np.full_like(time, VDD / 2),
            "v(xdut.x1p)": VDD / 2 + offset + 0.05, "v(xdut.x1n)": VDD / 2 + offset - 0.05,
            "v(xdut.w2p)": np.full_like(time, VDD / 2), "v(xdut.w2n)": np.full_like(time, VDD / 2),
            "v(xdut.b1)": np.full_like(time, 1.1), "v(xdut.b2)": np.full_like(time, 1.1),
            "v(code0)": np.full_like(time, VDD), "v(code1)": np.zeros_like(time), "v(code2)": np.full_like(time, VDD)}


@pytest.mark.parametrize("ready_clock", [6, 11])
def test_ready_cycles(tmp_path, ready_clock):
    print(f"startup: common mode settles in clock {ready_clock}")
    path = tmp_path / "wave.txt"
    write_wave(path, startup_run(ready_clock))
    # The first strobe inside the ready clock falls at its end, so the count is the next clock
    assert ready_cycles(read_wave(path), VDD) == ready_clock + 1


def test_never_ready_fails(tmp_path):
    print("startup: a run that never settles fails")
    path = tmp_path / "wave.txt"
    write_wave(path, startup_run(40))
    with pytest.raises(WaveformError, match="not ready"):
        ready_cycles(read_wave(path), VDD)


def test_clear_common_mode(tmp_path):
    print("startup: 12 mV left across C_I on one side and 4 mV on the other read 8 mV")
    columns = startup_run(6)
    time = columns["time"]
    columns["v(xdut.clear)"] = np.where(time < 3.02 * PERIOD, VDD, 0.0)
    columns["v(xdut.xint1.suma)"] = columns["v(xdut.x1p)"] - 0.012
    columns["v(xdut.xint1.sumb)"] = columns["v(xdut.x1n)"] - 0.004
    path = tmp_path / "wave.txt"
    write_wave(path, columns)
    wave = read_wave(path)
    summing, feedback = ("xdut.xint1.suma", "xdut.xint1.sumb"), ("xdut.x1p", "xdut.x1n")
    assert clear_common_mode(wave, VDD, summing, feedback) == pytest.approx(8.0, abs=1e-6)
    print("startup: swapped plates read the opposite sign")
    assert clear_common_mode(wave, VDD, feedback, summing) == pytest.approx(-8.0, abs=1e-6)

    print("startup: a run where clear never falls fails")
    columns["v(xdut.clear)"] = np.full_like(time, VDD)
    write_wave(path, columns)
    with pytest.raises(WaveformError, match="clear falls 0 times"):
        clear_common_mode(read_wave(path), VDD, summing, feedback)
    del columns["v(xdut.clear)"]
    write_wave(path, columns)
    with pytest.raises(WaveformError, match="no column"):
        clear_common_mode(read_wave(path), VDD, summing, feedback)


def test_ready_cycles_ignore_the_strobe_kick(tmp_path):
    print("startup: a common-mode kick that starts with each strobe does not count")
    columns = startup_run(6)
    time = columns["time"]
    phase = np.mod(time, PERIOD)
    kick = np.where((phase >= 61.25e-9) & (phase < 61.25e-9 + 0.4e-9), 0.2, 0.0)
    columns["v(xdut.x1p)"] = columns["v(xdut.x1p)"] + kick
    columns["v(xdut.x1n)"] = columns["v(xdut.x1n)"] + kick
    path = tmp_path / "wave.txt"
    write_wave(path, columns)
    assert ready_cycles(read_wave(path), VDD) == 7
    print("startup: the same offset held before the strobe still counts")
    held = np.where(time > 15 * PERIOD, 0.2, 0.0)
    columns["v(xdut.x1p)"] = columns["v(xdut.x1p)"] + held
    columns["v(xdut.x1n)"] = columns["v(xdut.x1n)"] + held
    write_wave(path, columns)
    with pytest.raises(WaveformError, match="not ready"):
        ready_cycles(read_wave(path), VDD)
