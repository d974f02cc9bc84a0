"""Runs every sizing script in turn and prints its report: python3 -m sizing."""
import subprocess
import sys

from sizing import spice, tables

# each script reports without writing; the whole-circuit ones (trimchain, mix, headroom) take minutes
SCRIPTS = ("bias", "reg", "currents", "comp", "blank", "buf", "trimchain", "mix", "headroom")


def main():
    tables.build_all()
    failed = []
    for name in SCRIPTS:
        print(f"== {name}", flush=True)
        if subprocess.run([sys.executable, "-m", f"sizing.{name}"], cwd=spice.ROOT).returncode:
            failed.append(name)
        print(flush=True)
    if failed:
        print("failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
