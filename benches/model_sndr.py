"""model_sndr: block simulations at the corner, then the loop model over an input sweep"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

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

# Nominal values from the architecture's Levels
STEP_AT_1V8 = 0.2
INT1_REFERENCE_STEPS = 3.25
INT2_REFERENCE_STEPS = 2.5

# Output range
# The range ends where the amplifier's incremental gain falls to a tenth of its gain
# near zero. The triangle of benches/model_integrating.spice turns every 19 us, and
# its rising and falling passes are read on a grid of 20 mV and averaged.
RANGE_GAIN_FRACTION = 0.1
RANGE_TURN_S = 19e-6
RANGE_GRID_V = 0.02
RANGE_ZERO_V = (0.1, 0.3)

# Settling estimate
# A step deck on the drawn first integrator has no operating point that ngspice reaches
# for some mismatch samples at ss_cold, so the residual is a single-pole estimate from
# the amplifier's unity-gain frequency and the integrators' phase-2 feedback factors.
INT1_PHASE2_FEEDBACK = 0.15
INT2_PHASE2_FEEDBACK = 0.28
LINEAR_SETTLING_S = 17e-9

# Comparator search
# Each search strobe follows a first strobe one clock earlier, with the phase
# generator's timing, so that it starts from the state that the modulator leaves. Its
# decision is read 30 ns after it rises, before phase 2 takes the code at 34 ns.
COMPARATOR_SPAN_V = 40e-3
COMPARATOR_SEARCH_STROBES = 7
STROBE_PERIOD_S = 62.5e-9
STROBE_LOW_S = 28e-9
STROBE_DELAY_S = 0.5e-9
DECISION_WAIT_S = 30e-9
COMPARATOR_MAX_STEP_S = 1e-9

PATTERNS = {"u": "u{side}\\d+", "x": "x{side}\\d+", "r": "r{side}\\d+", "d": "d\\d{side}\\d+"}
# Capacitor groups by their plate nets, top plate first
PLATES = {("suma", "fbp"): "ip", ("sumb", "fbn"): "in",
          **{(f"top{side}", f"{kind}{side}"): f"{kind}{side}"
             for side in "pn" for kind in ["u", "x", "r"] + [f"d{k}" for k in range(7)]}}
SOURCES = ["integrator.sv", "quantizer.sv", "dac.sv", "noise_source.sv", "lasso_notch_model.sv", "model_bench.sv"]
ESTIMATES = {"int1_ktc_sigma", "int2_ktc_sigma", "int1_amplifier_sigma", "int2_amplifier_sigma",
             "int1_residual", "int2_residual"}
BLOCK_LOGS = ("model_amplifier.log", "model_integrating.log", "model_capacitors.log",
              "model_comparators.log", "verilator.log", "compile.log")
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


def simulate(name, body, directory, bench="model_sndr", expected=()):
    """Run one ngspice deck with the corner's header and cells and return its printed figures."""
    deck = directory / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name} at {os.environ['SIGNOFF_CORNER']}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        body,
        ".end",
    ]) + "\n")
    print(f"{bench}: simulating {name}", flush=True)
    text = run(["ngspice", "-b", deck.name], directory, f"{name}.log")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}")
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


def comparator_bracket(k, step_volts):
    """Return the starting bracket of comparator k's search, in volts."""
    # Keep every strobe half a final bracket off the nominal threshold, so no strobe sees a tie
    threshold = (k - 3) * step_volts
    half_final = COMPARATOR_SPAN_V / 2**COMPARATOR_SEARCH_STROBES
    return threshold - COMPARATOR_SPAN_V + half_final, threshold + COMPARATOR_SPAN_V + half_final


def comparator_deck(step_volts, vdd):
    """Return a deck that searches each flash comparator's threshold by halving."""
    lines = ["* Ladder and supply",
             "vsupply vdd 0 {vdd}",
             "xladder vdd 0 vrp vrp2 vrn2 vrn vcm tp3 tp2 tp1 tn1 tn2 tn3 ladder",
             "* Strobe as the phase generator drives it, with real edges",
             f"vstrobe strobe_source 0 pulse(0 {{vdd}} {STROBE_DELAY_S:.4g} 0.2n 0.2n "
             f"{STROBE_PERIOD_S - STROBE_LOW_S - 0.4e-9:.4g} {STROBE_PERIOD_S:.4g})",
             "rstrobe strobe_source strobe 200"]
    references = ["tn3 tp3", "tn2 tp2", "tn1 tp1", "vcm vcm", "tp1 tn1", "tp2 tn2", "tp3 tn3"]
    for k, pair in enumerate(references):
        for side in "pn":
            lines.append(f"vinput{k}{side} source{k}{side} 0 dc {vdd / 2:.6f}")
            # Feed the input as the first integrator's output does, 300 ohm and its 0.6 pF phase 2 load
            lines.append(f"rinput{k}{side} source{k}{side} input{k}{side} 300")
            lines.append(f"cinput{k}{side} input{k}{side} 0 0.6p")
        lines.append(f"xcomparator{k} input{k}p input{k}n {pair} strobe q{k} qb{k} vdd 0 strongarm")
        lines.append(f"cq{k} q{k} 0 5f")
        lines.append(f"cqb{k} qb{k} 0 5f")

    # Halve each comparator's bracket once a transient
    stop = STROBE_DELAY_S + STROBE_PERIOD_S + DECISION_WAIT_S
    control = [".control", "set num_threads=1"]
    for k in range(7):
        low, high = comparator_bracket(k, step_volts)
        control += [f"let low{k} = {low:.7f}", f"let high{k} = {high:.7f}", f"let middle{k} = 0"]
    control += ["let search = 0", f"while search < {COMPARATOR_SEARCH_STROBES}"]
    for k in range(7):
        control += [f"  let middle{k} = (low{k} + high{k}) / 2",
                    f"  alter vinput{k}p dc = {vdd / 2:.6f} + middle{k} / 2",
                    f"  alter vinput{k}n dc = {vdd / 2:.6f} - middle{k} / 2"]
    control += [f"  tran 0.05n {stop:.4g} 0 {COMPARATOR_MAX_STEP_S:.4g}",
                "  let last = length(time) - 1"]
    for k in range(7):
        control += [f"  if abs(v(q{k})[last] - v(qb{k})[last]) < v(vdd)[last] / 2",
                    f'    echo "model_comparators: comparator {k} undecided at search strobe $&search"',
                    "    quit 1",
                    "  end",
                    f"  if v(q{k})[last] > v(qb{k})[last]",
                    f"    let high{k} = middle{k}",
                    "  else",
                    f"    let low{k} = middle{k}",
                    "  end"]
    control += ["  destroy", "  let search = search + 1", "end"]
    for k in range(7):
        control += [f'echo "comparator_low{k} = $&low{k}"', f'echo "comparator_high{k} = $&high{k}"']
    return "\n".join(lines + control + ["quit 0", ".endc"])


def comparator_offsets(figures, step_volts):
    """Return each comparator's offset in steps, the middle of its final bracket."""
    offsets = {}
    for k in range(7):
        threshold = (k - 3) * step_volts
        start_low, start_high = comparator_bracket(k, step_volts)
        try:
            low = figures[f"comparator_low{k}"]
            high = figures[f"comparator_high{k}"]
        except KeyError as error:
            raise BenchError(f"model_comparators printed no {error}") from None
        if low < start_low + 1e-6 or high > start_high - 1e-6:
            raise BenchError(f"comparator {k} did not cross within its +-{COMPARATOR_SPAN_V * 1e3:.0f} mV range")
        offsets[f"comparator_offset{k}"] = ((low + high) / 2 - threshold) / step_volts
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
        parameters[f"{block}_ktc_sigma"] = math.sqrt(variance) / step_volts
    return parameters


def settling_residual(unity_hz, feedback):
    """Estimate the phase 2 settling residual of a single-pole loop."""
    time_constant = 1 / (2 * math.pi * feedback * unity_hz)
    return math.exp(-LINEAR_SETTLING_S / time_constant)


def output_range(time, output, error):
    """Return the differential output, both signs, at which the incremental gain falls to a fraction."""
    ranges = []
    passes_of_sign = {1: ((0, RANGE_TURN_S), (RANGE_TURN_S, 3 * RANGE_TURN_S)),
                      -1: ((RANGE_TURN_S, 3 * RANGE_TURN_S), (3 * RANGE_TURN_S, 4 * RANGE_TURN_S))}
    for sign, spans in passes_of_sign.items():
        # Average the rising and falling passes at each output level
        # The slope term of the amplifier's input error changes sign between the passes.
        reach = min(np.max(sign * output[(time >= start) & (time <= end)]) for start, end in spans)
        if reach < 2 * RANGE_ZERO_V[1]:
            raise BenchError(f"model_integrating: the output reached only {sign * reach:.3f} V")
        levels = sign * np.arange(0, reach - RANGE_GRID_V, RANGE_GRID_V)
        errors = []
        for start, end in spans:
            inside = (time >= start) & (time <= end)
            order = np.argsort(output[inside])
            errors.append(np.interp(levels, output[inside][order], error[inside][order]))
        static = (errors[0] + errors[1]) / 2

        # Take each gain over two grid steps
        gain = np.abs((levels[2:] - levels[:-2]) / (static[2:] - static[:-2]))
        middle = np.abs(levels[1:-1])
        near_zero = gain[(middle >= RANGE_ZERO_V[0]) & (middle <= RANGE_ZERO_V[1])]
        limit = RANGE_GAIN_FRACTION * np.median(near_zero)
        below = np.nonzero((gain < limit) & (middle > RANGE_ZERO_V[1]))[0]
        if below.size == 0:
            raise BenchError(f"model_integrating: the gain stays above a tenth up to {sign * reach:.3f} V")

        # Interpolate the crossing in log gain
        k = below[0]
        fraction = math.log(gain[k - 1] / limit) / math.log(gain[k - 1] / gain[k])
        ranges.append(middle[k - 1] + fraction * (middle[k] - middle[k - 1]))
    return min(ranges)


def read_range(path):
    """Return the output range of both amplifiers from the integrating deck's triangle."""
    try:
        columns = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"model_integrating: cannot read {path.name}: {error}") from None
    if columns.ndim != 2 or columns.shape[1] != 8 or columns.shape[0] < 100:
        raise BenchError(f"model_integrating: {path.name} holds {columns.shape} values, not 8 columns of a run")
    time = columns[:, 0]
    return {"first": output_range(time, columns[:, 1], columns[:, 3]),
            "second": output_range(time, columns[:, 5], columns[:, 7])}


def makefile_lists(text):
    """Return the names of each multi-line NAME += list in a Verilator makefile."""
    lists = {}
    name = None
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) \+= \\", line)
        if match:
            name = match.group(1)
            lists.setdefault(name, [])
        elif name and line.startswith("  ") and line.endswith("\\"):
            lists[name].append(line.strip(" \\"))
        else:
            name = None
    return lists


def build_model(directory, bench="model_sndr"):
    """Verilate the model and compile it with Verilator's runtime as one C++ file."""
    print(f"{bench}: verilating the model", flush=True)
    build = directory / "model_build"
    command = ["verilator", "--cc", "-Wall", "-Wno-DECLFILENAME", "--top-module", "model_bench", "-Mdir", build.name]
    run(command + [str(ROOT / "model" / source) for source in SOURCES], directory, "verilator.log")

    # Include every class that Verilator lists in one translation unit
    # The runtime's headers then compile once, which halves the build. Without
    # optimization the model still runs 16,896 clocks in well under a second.
    makefile = (build / "Vmodel_bench.mk").read_text() + (build / "Vmodel_bench_classes.mk").read_text()
    root = re.search(r"^VERILATOR_ROOT = (\S+)", makefile, re.MULTILINE)
    if not root:
        raise BenchError("Vmodel_bench.mk names no VERILATOR_ROOT")
    include = Path(root.group(1)) / "include"
    switches = re.findall(r"^(VM_\w+) = ([01])\s*$", makefile, re.MULTILINE)
    lists = makefile_lists(makefile)
    runtime = lists.get("VM_GLOBAL_FAST", []) + lists.get("VM_GLOBAL_SLOW", [])
    sources = [str(include / f"{name}.cpp") for name in runtime]
    for listing in ("VM_CLASSES_FAST", "VM_CLASSES_SLOW", "VM_SUPPORT_FAST", "VM_SUPPORT_SLOW"):
        sources += [f"{name}.cpp" for name in lists.get(listing, [])]
    if not lists.get("VM_CLASSES_FAST"):
        raise BenchError("Vmodel_bench_classes.mk lists no generated class")
    sources.append(str(ROOT / "model" / "model_main.cpp"))
    (build / "model_all.cpp").write_text("".join(f'#include "{source}"\n' for source in sources))

    # Compile and link
    compile_command = ["c++", "-O0", f"-I{build.name}", f"-I{include}", f"-I{include / 'vltstd'}", "-DVERILATOR=1"]
    compile_command += [f"-D{name}={value}" for name, value in switches]
    compile_command += [f"{build.name}/model_all.cpp", "-o", f"{build.name}/model_bench", "-pthread", "-latomic"]
    run(compile_command, directory, "compile.log")
    return build / "model_bench"


def run_model(binary, parameters, level_dbfs, seed, directory, bench="model_sndr"):
    """Run the model at one input level and return its SNDR in dB and SFDR in dBc."""
    codes_path = directory / f"codes_{level_dbfs:+.1f}dBFS.txt"
    arguments = [f"+{name}={value:.12g}" for name, value in parameters.items()]
    arguments += [f"+level_dbfs={level_dbfs}", f"+seed={seed}", f"+tone_bin={TONE_BIN}",
                  f"+count={CLOCKS}", f"+warmup={WARMUP_CLOCKS}", f"+codes={codes_path.name}"]
    text = run([str(binary)] + arguments, directory, f"model_{level_dbfs:+.1f}dBFS.log")
    summary = [line for line in text.splitlines() if line.startswith("model_bench:")]
    levels = code_levels(read_codes(codes_path))
    sndr, sfdr = band_figures(levels, TONE_BIN * SAMPLE_RATE_HZ / CLOCKS, SAMPLE_RATE_HZ, NOTCH_HZ, BAND_HZ)
    print(f"{bench}: {level_dbfs:+.1f} dBFS, SNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dBc "
          f"({summary[0][13:] if summary else ''})", flush=True)
    return sndr, sfdr


def model_parameters(directory, vdd, temperature_k, bench="model_sndr"):
    """Simulate the blocks at the corner and return the model's parameters."""
    step_volts = STEP_AT_1V8 * vdd / 1.8

    # Simulate the amplifiers
    gains = simulate("model_amplifier", f".include {ROOT / 'benches' / 'ota_alone.spice'}\n"
                         f".include {ROOT / 'benches' / 'model_amplifier.spice'}", directory, bench,
                         expected=("first_dc_gain", "second_dc_gain", "first_unity_hz", "second_unity_hz"))

    # Simulate the amplifiers in their integrating phase
    integrating = simulate("model_integrating", f".include {ROOT / 'benches' / 'ota_integrating.spice'}\n"
                           f".include {ROOT / 'benches' / 'model_integrating.spice'}", directory, bench,
                           expected=("first_noise_v", "second_noise_v"))
    ranges = read_range(directory / "range.txt")

    # Simulate the capacitors
    blocks = {"int1": subcircuit_capacitors(os.environ["SIGNOFF_NETLIST"], "int1"),
              "int2": subcircuit_capacitors(ROOT / "spice" / "int2.spice", "int2")}
    capacitors = simulate("model_capacitors", capacitor_deck(blocks), directory, bench)

    # Simulate the comparators
    comparators = simulate("model_comparators", comparator_deck(step_volts, vdd), directory, bench)
    offsets = comparator_offsets(comparators, step_volts)

    # Collect the parameters
    simulated = capacitor_parameters(capacitors, temperature_k, step_volts)
    simulated.update(offsets)
    for block, amplifier, feedback in (("int1", "first", INT1_PHASE2_FEEDBACK), ("int2", "second", INT2_PHASE2_FEEDBACK)):
        simulated[f"{block}_dc_gain"] = gains[f"{amplifier}_dc_gain"]
        simulated[f"{block}_clip"] = ranges[amplifier] / step_volts
        simulated[f"{block}_residual"] = settling_residual(gains[f"{amplifier}_unity_hz"], feedback)
        simulated[f"{block}_amplifier_sigma"] = integrating[f"{amplifier}_noise_v"] / step_volts

    # Record the parameters
    rows = [f"{name} {value:.9g} {'estimate' if name in ESTIMATES else 'simulated'}" for name, value in sorted(simulated.items())]
    (directory / "parameters.txt").write_text("\n".join(rows) + "\n")
    for name, value in sorted(simulated.items()):
        source = "estimate from block simulation" if name in ESTIMATES else "block simulation"
        print(f"{bench}: parameter {name} {value:.6g} ({source})")
    print(f"{bench}: the noise sigmas are estimates, kT/C from the capacitors and the amplifiers' "
          "noise across C_I from .noise, each taken as white, and the residuals are single-pole "
          "estimates from the unity-gain frequency")
    return simulated


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    # A run without mismatch has an empty seed, and its noise takes seed 1.
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    print(f"model_sndr: corner {corner}, {vdd} V, {temperature_k - 273.15:g} C, seed {seed}", flush=True)
    parameters = model_parameters(directory, vdd, temperature_k)

    # Sweep the input level
    binary = build_model(directory)
    sndr = {level: run_model(binary, parameters, level, seed, directory)[0] for level in LEVELS_DBFS}
    peak_level = max(sndr, key=sndr.get)

    # Report the CPU time of each step
    for name in BLOCK_LOGS:
        print(f"model_sndr: {name[:-4]} took {CPU_SECONDS[name]:.1f} s of CPU")
    model_runs = sum(value for name, value in CPU_SECONDS.items() if name.startswith("model_") and "dBFS" in name)
    clocks = len(LEVELS_DBFS) * (CLOCKS + WARMUP_CLOCKS)
    print(f"model_sndr: {len(LEVELS_DBFS)} model runs took {model_runs:.2f} s of CPU, {model_runs / clocks * 1e6:.2f} us a clock")
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children_cpu() + own.ru_utime + own.ru_stime
    print(f"model_sndr: peak at {peak_level:+.1f} dBFS")
    print(f"peak_sndr_db = {sndr[peak_level]:.3f}")
    print(f"sndr_6dbfs_db = {sndr[-6]:.3f}")
    print(f"int1_dc_gain_db = {20 * math.log10(parameters['int1_dc_gain']):.3f}")
    print(f"int2_dc_gain_db = {20 * math.log10(parameters['int2_dc_gain']):.3f}")
    for block in ("int1", "int2"):
        print(f"{block}_range_v = {parameters[f'{block}_clip'] * STEP_AT_1V8 * vdd / 1.8:.4f}")
        print(f"{block}_residual = {parameters[f'{block}_residual']:.4e}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
