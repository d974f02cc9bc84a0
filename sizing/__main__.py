"""Prints every block's sizes and the plan tables, from the kit tables and block runs."""
import importlib
import sys

from sizing import tables

BLOCKS = ("bias", "core", "comp", "buf")


def main():
    tables.build_all()
    for name in BLOCKS:
        module = importlib.import_module(f"sizing.{name}")
        print(f"== {name}")
        print(module.report())
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
