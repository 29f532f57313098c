"""Argument checks shared by the make targets and the command benches."""

import argparse
import os
import sys

from impscf import decks, spice

PROCESS_CORNERS = {"tt": (1.8, 27.0), "ss": (1.62, -40.0), "ff": (1.98, 85.0)}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(2)


def whole_number(text, name):
    try:
        value = int(text, 10)
    except (TypeError, ValueError):
        fail(f"{name} must be a whole number, not {text!r}")
    if value < 1:
        fail(f"{name} must be 1 or more, not {value}")
    return value


def corner_from(process, vdd=None, temp=None):
    if process not in PROCESS_CORNERS:
        fail(f"unknown corner {process!r}; allowed: {', '.join(PROCESS_CORNERS)}")
    default_vdd, default_temp = PROCESS_CORNERS[process]
    try:
        vdd = default_vdd if vdd in (None, "") else float(vdd)
        temp = default_temp if temp in (None, "") else float(temp)
        return spice.Corner(process, vdd, temp)
    except ValueError as error:
        fail(f"{error}; allowed: supply {spice.VDD_RANGE[0]} to {spice.VDD_RANGE[1]} V, "
             f"temperature {spice.TEMP_RANGE[0]:g} to {spice.TEMP_RANGE[1]:g} C")


def setup(description, default_folder):
    """The signoff setup when run by signoff, else one from --corner, --vdd, --temp and --seed."""
    if os.environ.get("SIGNOFF_HEADER"):
        return decks.from_environment(), None
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default=None)
    parser.add_argument("--temp", default=None)
    parser.add_argument("--seed", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--extracted", action="store_true", help="simulate the drawn cells' extraction")
    arguments = parser.parse_args()
    corner = corner_from(arguments.corner, arguments.vdd, arguments.temp)
    seed = None if arguments.seed in (None, "") else whole_number(arguments.seed, "SEED")
    folder = arguments.folder or os.path.join(spice.ROOT, "build", default_folder,
                                              f"{arguments.corner}_seed{seed or 0}")
    try:
        return decks.from_corner(corner, folder, seed, extracted=arguments.extracted), corner
    except (FileNotFoundError, ValueError) as error:
        fail(str(error))
