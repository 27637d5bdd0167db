"""Channel model: `python3 -m model bench` is the sign-off's model bench at its corner."""

import argparse
import os
import sys

from .bench import BenchError, run
from .fit import FitError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["bench"])
    parser.parse_args(argv)
    try:
        figures, _ = run(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                         environment("SIGNOFF_DIR"), os.getcwd(), float(environment("SIGNOFF_VDD")))
    except (BenchError, FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
