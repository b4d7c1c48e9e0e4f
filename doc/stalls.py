import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]* = [-+0-9.eE]+\s*$", re.M)
STALL = re.compile(r"timestep too small|time step too small", re.I)


def count(folder):
    # an ngspice run: a log beside its deck (run.log by run.sp, a model run's conv.log by conv.sp)
    logs = sorted(p for p in pathlib.Path(folder).rglob("*.log") if p.with_suffix(".sp").exists())
    stalled = [p for p in logs if STALL.search(p.read_text(errors="replace"))]
    # the model's block runs write tables, not figures: only the benches' runs must print one
    empty = [p for p in logs if p.name == "run.log" and not FIGURE.search(p.read_text(errors="replace"))]
    return logs, stalled, empty


def main():
    ap = argparse.ArgumentParser(description="Counts ngspice runs that stalled ('timestep too small') "
                                             "or printed no figure: every log beside its deck below each folder.")
    ap.add_argument("folders", nargs="+")
    args = ap.parse_args()
    print("| runs in | runs | 'timestep too small' | no figure |")
    print("|---|---|---|---|")
    total = [0, 0, 0]
    listed = []
    for folder in args.folders:
        if not pathlib.Path(folder).is_dir():
            sys.exit(f"stalls: no folder {folder}")
        logs, stalled, empty = count(folder)
        if not logs:
            sys.exit(f"stalls: no ngspice run below {folder}")
        print(f"| {folder} | {len(logs)} | {len(stalled)} | {len(empty)} |")
        total = [total[0] + len(logs), total[1] + len(stalled), total[2] + len(empty)]
        listed += [f"stalled: {p}" for p in stalled] + [f"no figure: {p}" for p in empty]
    print(f"| all | {total[0]} | {total[1]} | {total[2]} |")
    for line in listed:
        print(line)


if __name__ == "__main__":
    main()
