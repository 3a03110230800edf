import argparse
import math
import sys

import numpy as np

from .loop import RELEASE, run
from .params import NAMES, ParamError, load
from .spectrum import BAND_HZ, sndr_db

FIRST_COUNTED = 31  # the bits of periods 31 to 158, as bs shows them after valid
COUNTED = 128
SIGNAL_HZ = 50.0  # the sine sits on the odd bin nearest this, so harmonics 2 to 5 fall in the band


def ones_count(p, vin, seed=1):
    """Ones among the 128 counted bits after the reset and release of the whole circuit, on a DC vin."""
    y, _, _ = run(p, vin, FIRST_COUNTED + COUNTED - 1, seed)
    return int(y[FIRST_COUNTED - 1:].sum())


def full_scale(p):
    return (p["vrefp"] - p["vrefn"]) / 2


def sine_sndr(p, level_dbfs, periods=65536, seed=1):
    """SNDR (dB) in band of the bitstream over periods clock periods after the release, for a sine at level_dbfs."""
    signal_bin = int(round(SIGNAL_HZ * periods * p["period_s"])) | 1
    amplitude = full_scale(p) * 10 ** (level_dbfs / 20)
    n = np.arange(RELEASE - 1 + periods) - (RELEASE - 1)
    vin = p["vcm"] + amplitude * np.sin(2 * np.pi * signal_bin * n / periods)
    y, _, _ = run(p, vin, vin.size, seed)
    return sndr_db(y[RELEASE - 1:], 1 / p["period_s"], BAND_HZ, signal_bin / (periods * p["period_s"]))


def level_name(level):
    text = f"{level:g}".replace("-", "m").replace(".", "p")
    return f"sndr_db_at_{text}"


def levels_list(text):
    try:
        levels = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"levels must be numbers separated by commas, read {text!r}") from None
    if not all(math.isfinite(level) and level <= 0 for level in levels):
        raise argparse.ArgumentTypeError(f"levels must be finite and at most 0 dBFS, read {text!r}")
    if len({level_name(level) for level in levels}) != len(levels):
        raise argparse.ArgumentTypeError(f"a level is repeated in {text!r}")
    return levels


def parser():
    top = argparse.ArgumentParser(prog="python3 -m model", description="Behavioural model of the Ashmod loop.")
    commands = top.add_subparsers(dest="command", required=True)

    sndr = commands.add_parser("sndr", help="SNDR in band for a sine")
    sndr.add_argument("--params", required=True)
    sndr.add_argument("--level-dbfs", type=float, default=-6.0)
    sndr.add_argument("--seed", type=int, default=1)
    sndr.add_argument("--periods", type=int, default=65536)

    density = commands.add_parser("density", help="ones among the 128 bits after valid, DC input")
    density.add_argument("--params", required=True)
    density.add_argument("--vin", type=float, required=True)
    density.add_argument("--seed", type=int, default=1)

    sweep = commands.add_parser("sweep", help="SNDR in band against the sine's level")
    sweep.add_argument("--params", required=True)
    sweep.add_argument("--levels", type=levels_list, required=True)
    sweep.add_argument("--seed", type=int, default=1)
    sweep.add_argument("--periods", type=int, default=65536)
    return top


def joined(argv):
    """Join each option to its value, so that a value such as -60,-40 is not read as an option."""
    out = []
    argv = list(argv)
    while argv:
        item = argv.pop(0)
        if item.startswith("--") and "=" not in item and argv and argv[0].startswith("-") and argv[0][1:2].isdigit():
            item = f"{item}={argv.pop(0)}"
        out.append(item)
    return out


def main(argv=None):
    args = parser().parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        p = load(args.params)
        if args.command == "density":
            count = ones_count(p, args.vin, args.seed)
            print(f"ones_count = {count}")
            print(f"ones_density = {count / COUNTED:.6g}")
            return 0

        if args.periods < 1024:
            raise ValueError(f"--periods {args.periods} is too short for the band (at least 1024)")
        if args.command == "sndr":
            print(f"sndr_db = {sine_sndr(p, args.level_dbfs, args.periods, args.seed):.3f}")
            for name in NAMES:
                print(f"{name} = {p[name]:.10g}")
        else:
            for level in args.levels:
                print(f"{level_name(level)} = {sine_sndr(p, level, args.periods, args.seed):.3f}")
    except (ParamError, ValueError) as error:
        raise SystemExit(f"model: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
