"""CPU minutes of the command benches of one signoff run, from the NAME.cpu file that every ngspice run leaves.

    python3 -m decisionpipe.cost build/signoff/decisionpipe

Deck benches are run by signoff's own ngspice and leave no such file, so they are listed as not counted.
"""
import re
import sys
from pathlib import Path

CHARACTERISATION = re.compile(r"tamp_sweep$|stage\d_(probe|check\d)$|comparator_(trim|retrim)_|converter\d_\d{3}$")


def runs(folder):
    """Each bench run (bench, corner or sample) with its CPU seconds, split into characterisation and the rest."""
    for run in sorted(path for path in (Path(folder) / "spec").glob("*/*") if path.is_dir()):
        files = sorted(run.glob("*/*.cpu"))
        if not files:
            yield run.parent.name, run.name, None, None, 0
            continue
        seconds = {path.stem: float(path.read_text()) for path in files}
        characterise = sum(value for name, value in seconds.items() if CHARACTERISATION.match(name))
        yield run.parent.name, run.name, characterise, sum(seconds.values()) - characterise, len(files)


def main(folder):
    if not (Path(folder) / "spec").is_dir():
        raise SystemExit(f"{folder} holds no spec/ folder of a signoff run")
    total = 0.0
    print("| Bench | Run | Characterisation, CPU min | Rest, CPU min | ngspice runs |")
    print("|---|---|---|---|---|")
    for bench, run, characterise, rest, count in runs(folder):
        if characterise is None:
            print(f"| {bench} | {run} | not counted (deck bench) | | |")
            continue
        total += characterise + rest
        print(f"| {bench} | {run} | {characterise / 60:.1f} | {rest / 60:.1f} | {count} |")
    print(f"\nCommand benches in all: {total / 60:.1f} CPU minutes")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/decisionpipe")
