"""model_sfdr: block simulations of one mismatch sample, then the loop model at -6 dBFS"""

import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_sndr  # noqa: E402
from model_sndr import BLOCK_LOGS, CPU_SECONDS, BenchError, build_model, children_cpu, model_parameters, run_model  # noqa: E402

BENCH = "model_sfdr"
LEVEL_DBFS = -6


def element_spread_pct(parameters, name):
    """Return the largest deviation of seven DAC element weights from their mean, in percent."""
    weights = [parameters[f"{name}{k}"] for k in range(7)]
    mean = sum(weights) / len(weights)
    return max(abs(weight - mean) for weight in weights) / mean * 100


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # Take the noise seed from the mismatch sample
    # A run without mismatch has an empty seed. Its noise takes seed 1, and its DAC and
    # comparators are nominal, so its SFDR says nothing about the sampled row.
    sample = os.environ.get("SIGNOFF_SEED") or ""
    seed = int(sample or 1)
    print(f"{BENCH}: corner {corner}, {vdd} V, {temperature_k - 273.15:g} C, "
          f"mismatch sample {sample or 'none'}, noise seed {seed}", flush=True)

    # Simulate the blocks of this sample
    parameters = model_parameters(directory, vdd, temperature_k, bench=BENCH)

    # Run the model once
    binary = build_model(directory, bench=BENCH)
    sndr, sfdr = run_model(binary, parameters, LEVEL_DBFS, seed, directory, bench=BENCH)

    # Report the CPU time of each step
    for name in BLOCK_LOGS:
        print(f"{BENCH}: {name[:-4]} took {CPU_SECONDS[name]:.1f} s of CPU")
    model_run = CPU_SECONDS[f"model_{LEVEL_DBFS:+.1f}dBFS.log"]
    print(f"{BENCH}: the model run took {model_run:.2f} s of CPU for "
          f"{model_sndr.CLOCKS + model_sndr.WARMUP_CLOCKS} clocks")
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children_cpu() + own.ru_utime + own.ru_stime

    print(f"sfdr_dbc = {sfdr:.3f}")
    print(f"sndr_6dbfs_db = {sndr:.3f}")
    print(f"int1_dac_spread_pct = {element_spread_pct(parameters, 'int1_dac_weight'):.4f}")
    print(f"int2_dac_spread_pct = {element_spread_pct(parameters, 'int2_dac_weight'):.4f}")
    offsets = [parameters[f"comparator_offset{k}"] for k in range(7)]
    print(f"comparator_offset_max_steps = {max(abs(offset) for offset in offsets):.4f}")
    print(f"int1_dc_gain_db = {20 * math.log10(parameters['int1_dc_gain']):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr)
        sys.exit(1)
