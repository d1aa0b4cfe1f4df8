"""model_sndr: block simulations at the corner, then the loop model over an input sweep"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from lasso_notch import BAND_HZ, NOTCH_HZ, SAMPLE_RATE_HZ  # noqa: E402
from lasso_notch.files import code_levels, read_codes  # noqa: E402
from lasso_notch.netlist import spice_lines  # noqa: E402
from lasso_notch.spectrum import band_figures  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCKS = 16384
WARMUP_CLOCKS = 512
# Bin 6569 puts the tone at 6.41504 MHz, inside the band and coherent with the record.
TONE_BIN = 6569
LEVELS_DBFS = [-20, -12, -9, -6, -4, -3, -2.5, -2, -1.5, -1, -0.5, 0]

# Nominal values from the architecture's Levels and Budgets
STEP_AT_1V8 = 0.2
INT1_REFERENCE_STEPS = 3.25
INT2_REFERENCE_STEPS = 2.5
INT1_PHASE2_FEEDBACK = 0.15
INT2_PHASE2_FEEDBACK = 0.28
LINEAR_SETTLING_S = 17e-9
CLIP_VOLTS = 1.2

# Comparator staircase, 4 mV a strobe over +-32 mV of each threshold
COMPARATOR_STROBES = 16
COMPARATOR_PERIOD_S = 15e-9
COMPARATOR_RESOLUTION_V = 4e-3

PATTERNS = {"u": "u{side}\\d+", "x": "x{side}\\d+", "r": "r{side}\\d+", "d": "d\\d{side}\\d+"}
# Capacitor groups by their plate nets, top plate first
PLATES = {("suma", "fbp"): "ip", ("sumb", "fbn"): "in",
          **{(f"top{side}", f"{kind}{side}"): f"{kind}{side}"
             for side in "pn" for kind in ["u", "x", "r"] + [f"d{k}" for k in range(7)]}}
SOURCES = ["integrator.sv", "quantizer.sv", "dac.sv", "noise_source.sv", "lasso_notch_model.sv", "model_bench.sv"]
ESTIMATES = {"int1_residual", "int2_residual", "int1_noise_sigma", "int2_noise_sigma"}
CPU_SECONDS = {}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(RuntimeError):
    """A block simulation or model run that did not give its figures."""


def children_cpu():
    """Return the CPU seconds of every finished child process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, directory, log_name):
    """Run a command in the run folder, log its output and fail on a non-zero exit."""
    log_path = directory / log_name
    before = children_cpu()
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    CPU_SECONDS[log_name] = children_cpu() - before
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise BenchError(f"{command[0]} failed ({result.returncode}) in {log_name}: {tail}")
    return text


def simulate(name, body, directory):
    """Run one ngspice deck with the corner's header and cells and return its printed figures."""
    deck = directory / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name} at {os.environ['SIGNOFF_CORNER']}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        body,
        ".end",
    ]) + "\n")
    print(f"model_sndr: simulating {name}", flush=True)
    text = run(["ngspice", "-b", deck.name], directory, f"{name}.log")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def subcircuit_capacitors(path, name):
    """Return {unit: (w, l)} of the MIM units of one subcircuit, each named by its group."""
    lines = spice_lines(path)
    inside = False
    capacitors = {}
    counts = {}
    others = 0
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == name
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and len(fields) >= 4 and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
            # Name each unit by its plate nets, because an extracted netlist numbers its devices
            group = PLATES.get((fields[1], fields[2]))
            if group is None:
                others += 1
                continue
            index = counts.get(group, 0)
            counts[group] = index + 1
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            capacitors[f"{group}{index}"] = (sizes["w"], sizes["l"])
    if not capacitors:
        raise BenchError(f"no MIM capacitors in subcircuit {name} of {path}")
    print(f"model_sndr: {name} has {len(capacitors)} units in {len(counts)} groups, "
          f"{others} other MIM capacitors left out", flush=True)
    return capacitors


def capacitor_deck(blocks):
    """Return a deck that measures every capacitor unit of the given blocks at 1 MHz."""
    lines = ["* Measure each unit on its own source, so each draws its own mismatch"]
    measures = []
    for block, capacitors in blocks.items():
        for instance, (width, length) in capacitors.items():
            node = f"{block}_{instance}"
            lines.append(f"x{node} n_{node} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
            lines.append(f"v{node} n_{node} 0 dc 0 ac 1")
            measures.append(f"let c = abs(imag(i(v{node}))) / (2 * pi * 1e6)")
            measures.append(f'echo "{node} = $&c"')
    return "\n".join(lines + [".control", "set num_threads=1", "ac lin 1 1meg 1meg"] + measures + ["quit 0", ".endc"])


def comparator_deck(step_volts):
    """Return a deck that steps each flash comparator's input across its own threshold."""
    lines = ["* Ladder and supply",
             "vsupply vdd 0 {vdd}",
             "xladder vdd 0 vrp vrp2 vrn2 vrn vcm tp3 tp2 tp1 tn1 tn2 tn3 ladder",
             "* Strobe with real edges",
             f"vstrobe strobe_source 0 pulse(0 {{vdd}} {COMPARATOR_PERIOD_S * 0.5:.4g} 0.2n 0.2n "
             f"{COMPARATOR_PERIOD_S * 0.4:.4g} {COMPARATOR_PERIOD_S:.4g})",
             "rstrobe strobe_source strobe 200"]
    references = ["tn3 tp3", "tn2 tp2", "tn1 tp1", "vcm vcm", "tp1 tn1", "tp2 tn2", "tp3 tn3"]
    for k, pair in enumerate(references):
        threshold = (k - 3) * step_volts
        points = []
        for n in range(COMPARATOR_STROBES):
            # Keep every level half a step off the threshold, so no strobe sees a tie
            level = threshold + (n - COMPARATOR_STROBES / 2 + 0.5) * COMPARATOR_RESOLUTION_V
            start = n * COMPARATOR_PERIOD_S
            points.append((start + 1e-9, level))
            points.append((start + COMPARATOR_PERIOD_S, level))
        for side, sign in (("p", 1), ("n", -1)):
            wave = " ".join(f"{time:.5g} {{vdd/2{sign * level / 2:+.6f}}}" for time, level in points)
            lines.append(f"vinput{k}{side} source{k}{side} 0 pwl(0 {{vdd/2{sign * points[0][1] / 2:+.6f}}} {wave})")
            # Feed the input as the first integrator's output does, 300 ohm and its 0.6 pF phase 2 load
            lines.append(f"rinput{k}{side} source{k}{side} input{k}{side} 300")
            lines.append(f"cinput{k}{side} input{k}{side} 0 0.6p")
        lines.append(f"xcomparator{k} input{k}p input{k}n {pair} strobe q{k} qb{k} vdd 0 strongarm")
        lines.append(f"cq{k} q{k} 0 5f")
        lines.append(f"cqb{k} qb{k} 0 5f")
    stop = COMPARATOR_STROBES * COMPARATOR_PERIOD_S
    lines += [".control", "set num_threads=1", f"tran 0.05n {stop:.4g}",
              "wrdata comparators.txt " + " ".join(f"v(q{k})" for k in range(7)) + " v(vdd)",
              "quit 0", ".endc"]
    return "\n".join(lines)


def comparator_offsets(path, step_volts):
    """Return each comparator's offset in steps from the first strobe that decided high."""
    data = np.loadtxt(path)
    time = data[:, 0]
    vdd = data[:, -1]
    offsets = {}
    for k in range(7):
        decisions = []
        for n in range(COMPARATOR_STROBES):
            # Read the latch late in the strobe, after the 5 ns decision
            sample = n * COMPARATOR_PERIOD_S + COMPARATOR_PERIOD_S * 0.85
            decisions.append(np.interp(sample, time, data[:, 2 * k + 1]) > np.interp(sample, time, vdd) / 2)
        decisions = np.array(decisions)
        if decisions[0] or not decisions[-1]:
            raise BenchError(f"comparator {k} did not cross within its +-{COMPARATOR_STROBES / 2 * COMPARATOR_RESOLUTION_V * 1e3:.0f} mV range")
        first = int(np.argmax(decisions))
        if not np.all(decisions[first:]):
            raise BenchError(f"comparator {k} decided high and then low on a rising input")
        # Place the threshold between the last low and the first high input
        offset = (first - COMPARATOR_STROBES / 2) * COMPARATOR_RESOLUTION_V
        offsets[f"comparator_offset{k}"] = offset / step_volts
    return offsets


def group(figures, block, pattern):
    """Sum the capacitance of one side's units whose names match pattern."""
    values = [value for name, value in figures.items() if re.fullmatch(f"{block}_{pattern}", name)]
    if not values:
        raise BenchError(f"no capacitor of {block} matches {pattern}")
    return sum(values)


def side_ratio(figures, block, pattern):
    """Return the ratio of a capacitor group to C_I, averaged over the two sides."""
    ratios = [group(figures, block, pattern.format(side=side)) / group(figures, block, f"i{side}\\d+")
              for side in "pn"]
    return sum(ratios) / 2


def capacitor_parameters(figures, temperature_k, step_volts):
    """Return the model's capacitor ratios, DAC weights and kT/C noise."""
    parameters = {}
    for block, inputs, reference in (("int1", ["u", "x", "r", "d"], INT1_REFERENCE_STEPS),
                                     ("int2", ["u", "x", "d"], INT2_REFERENCE_STEPS)):
        parameters[f"{block}_input_weight"] = side_ratio(figures, block, PATTERNS["u"])
        other = "x2" if block == "int1" else "x1"
        parameters[f"{block}_{other}_weight"] = side_ratio(figures, block, PATTERNS["x"])
        if block == "int1":
            parameters["int1_own_weight"] = side_ratio(figures, block, PATTERNS["r"])
        for k in range(7):
            parameters[f"{block}_dac_weight{k}"] = reference * side_ratio(figures, block, f"d{k}{{side}}\\d+")
        parameters[f"{block}_load_ratio"] = sum(side_ratio(figures, block, PATTERNS[kind]) for kind in inputs)

        # Estimate kT/C noise
        # Each side samples kT C of charge on every input capacitor in each phase, so the
        # differential output variance is 4 k T (sum of C) / C_I^2 a clock.
        variance = 0.0
        for side in "pn":
            total = sum(group(figures, block, PATTERNS[kind].format(side=side)) for kind in inputs)
            integrating = group(figures, block, f"i{side}\\d+")
            variance += 2 * BOLTZMANN * temperature_k * total / integrating**2
        parameters[f"{block}_noise_sigma"] = math.sqrt(variance) / step_volts
    return parameters


def settling_residual(unity_hz, feedback):
    """Estimate the phase 2 settling residual of a single-pole loop."""
    time_constant = 1 / (2 * math.pi * feedback * unity_hz)
    return math.exp(-LINEAR_SETTLING_S / time_constant)


def build_model(directory):
    """Verilate the model and its testbench."""
    print("model_sndr: verilating the model", flush=True)
    # Build without optimization, because the compile dominates the bench's CPU time
    # and the model runs in milliseconds either way.
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wall", "-Wno-DECLFILENAME",
               "--top-module", "model_bench", "-Mdir", "model_build", "-o", "model_bench", "-j", "1",
               "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]
    run(command + [str(ROOT / "model" / source) for source in SOURCES], directory, "verilator.log")
    return directory / "model_build" / "model_bench"


def run_model(binary, parameters, level_dbfs, seed, directory):
    """Run the model at one input level and return its SNDR in dB."""
    codes_path = directory / f"codes_{level_dbfs:+.1f}dBFS.txt"
    arguments = [f"+{name}={value:.12g}" for name, value in parameters.items()]
    arguments += [f"+level_dbfs={level_dbfs}", f"+seed={seed}", f"+tone_bin={TONE_BIN}",
                  f"+count={CLOCKS}", f"+warmup={WARMUP_CLOCKS}", f"+codes={codes_path.name}"]
    text = run([str(binary)] + arguments, directory, f"model_{level_dbfs:+.1f}dBFS.log")
    summary = [line for line in text.splitlines() if line.startswith("model_bench:")]
    levels = code_levels(read_codes(codes_path))
    sndr, _ = band_figures(levels, TONE_BIN * SAMPLE_RATE_HZ / CLOCKS, SAMPLE_RATE_HZ, NOTCH_HZ, BAND_HZ)
    print(f"model_sndr: {level_dbfs:+.1f} dBFS, SNDR {sndr:.2f} dB ({summary[0][13:] if summary else ''})", flush=True)
    return sndr


def model_parameters(directory, vdd, temperature_k, bench="model_sndr"):
    """Simulate the blocks at the corner and return the model's parameters."""
    step_volts = STEP_AT_1V8 * vdd / 1.8

    # Simulate the amplifiers
    amplifier = simulate("model_amplifier", f".include {ROOT / 'benches' / 'ota_alone.spice'}\n"
                         f".include {ROOT / 'benches' / 'model_amplifier.spice'}", directory)

    # Simulate the capacitors
    blocks = {"int1": subcircuit_capacitors(os.environ["SIGNOFF_NETLIST"], "int1"),
              "int2": subcircuit_capacitors(ROOT / "spice" / "int2.spice", "int2")}
    capacitors = simulate("model_capacitors", capacitor_deck(blocks), directory)

    # Simulate the comparators
    simulate("model_comparators", comparator_deck(step_volts), directory)
    offsets = comparator_offsets(directory / "comparators.txt", step_volts)

    # Collect the parameters
    simulated = capacitor_parameters(capacitors, temperature_k, step_volts)
    simulated.update(offsets)
    try:
        simulated["int1_dc_gain"] = amplifier["first_dc_gain"]
        simulated["int2_dc_gain"] = amplifier["second_dc_gain"]
        simulated["int1_residual"] = settling_residual(amplifier["first_unity_hz"], INT1_PHASE2_FEEDBACK)
        simulated["int2_residual"] = settling_residual(amplifier["second_unity_hz"], INT2_PHASE2_FEEDBACK)
    except KeyError as error:
        raise BenchError(f"model_amplifier printed no {error}") from None
    nominal = {"int1_clip": CLIP_VOLTS / step_volts * vdd / 1.8, "int2_clip": CLIP_VOLTS / step_volts * vdd / 1.8}

    # Record the parameters
    rows = [f"{name} {value:.9g} {'estimate' if name in ESTIMATES else 'simulated'}" for name, value in sorted(simulated.items())]
    rows += [f"{name} {value:.9g} nominal" for name, value in sorted(nominal.items())]
    (directory / "parameters.txt").write_text("\n".join(rows) + "\n")
    for name, value in sorted(simulated.items()):
        source = "estimate from block simulation" if name in ESTIMATES else "block simulation"
        print(f"{bench}: parameter {name} {value:.6g} ({source})")
    for name, value in sorted(nominal.items()):
        print(f"{bench}: parameter {name} {value:.6g} (nominal, not simulated)")
    print(f"{bench}: int1_residual and int2_residual are single-pole estimates from the unity-gain "
          "frequency, and the noise sigmas are kT/C estimates without the amplifiers' noise")
    return simulated, {**simulated, **nominal}


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    # A run without mismatch has an empty seed, and its noise takes seed 1.
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    print(f"model_sndr: corner {corner}, {vdd} V, {temperature_k - 273.15:g} C, seed {seed}", flush=True)
    simulated, parameters = model_parameters(directory, vdd, temperature_k)

    # Sweep the input level
    binary = build_model(directory)
    sndr = {level: run_model(binary, parameters, level, seed, directory) for level in LEVELS_DBFS}
    peak_level = max(sndr, key=sndr.get)

    # Report the CPU time of each step
    for name in ("model_amplifier.log", "model_capacitors.log", "model_comparators.log", "verilator.log"):
        print(f"model_sndr: {name[:-4]} took {CPU_SECONDS[name]:.1f} s of CPU")
    model_runs = sum(value for name, value in CPU_SECONDS.items() if name.startswith("model_") and "dBFS" in name)
    clocks = len(LEVELS_DBFS) * (CLOCKS + WARMUP_CLOCKS)
    print(f"model_sndr: {len(LEVELS_DBFS)} model runs took {model_runs:.2f} s of CPU, {model_runs / clocks * 1e6:.2f} us a clock")
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children_cpu() + own.ru_utime + own.ru_stime
    print(f"model_sndr: peak at {peak_level:+.1f} dBFS")
    print(f"peak_sndr_db = {sndr[peak_level]:.3f}")
    print(f"sndr_6dbfs_db = {sndr[-6]:.3f}")
    print(f"int1_dc_gain_db = {20 * math.log10(simulated['int1_dc_gain']):.3f}")
    print(f"int2_dc_gain_db = {20 * math.log10(simulated['int2_dc_gain']):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
