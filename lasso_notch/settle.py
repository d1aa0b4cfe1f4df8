"""Settling time of a step, read from a wrdata file: python3 -m lasso_notch.settle FILE ..."""

import argparse
import sys

import numpy as np

from lasso_notch.waves import WaveformError, at, read_wave


def settling_time(time, value, start, end, tolerance, reference=None):
    """Time from start until value stays within tolerance of the step, within start to end.

    The final value is value(reference), read where the waveform has settled, or
    value(end) without a reference. The step is the final value less value(start).
    A waveform still outside the band when the window ends fails.
    """
    if not start < end:
        raise WaveformError("the settling window is empty")
    if reference is None:
        reference = end
    if reference < end:
        raise WaveformError("the reference lies inside the settling window")
    initial, final = at(time, value, [start, reference])
    step = final - initial
    if step == 0:
        raise WaveformError("the waveform does not step")
    band = tolerance * abs(step)
    window = (time >= start) & (time <= end)
    outside = np.nonzero(window & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > end:
        raise WaveformError("the waveform is still outside its settling band when the window ends")
    # Interpolate the last entry into the band
    before, after = value[last] - final, value[last + 1] - final
    edge = band if before > 0 else -band
    fraction = (edge - before) / (after - before) if after != before else 0.0
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return crossing - start, step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--start", type=float, required=True, help="step start, s")
    parser.add_argument("--end", type=float, required=True, help="end of the settling window, s")
    parser.add_argument("--reference", type=float, help="time of the settled final value, s (default: --end)")
    parser.add_argument("--tolerance", type=float, default=1e-3)
    args = parser.parse_args(argv)
    try:
        wave = read_wave(args.file)
        if args.column not in wave:
            raise WaveformError(f"{args.file}: no column {args.column!r}")
        settle, step = settling_time(wave["time"], wave[args.column], args.start, args.end, args.tolerance, args.reference)
    except WaveformError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"step_v = {step:.6g}")
    print(f"settle_ns = {settle * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
