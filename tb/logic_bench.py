import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "tb": ["tb/notch_ctrl_tb.sv", "tb/notch_analog_bm.sv", "rtl/notch_ctrl.sv"],
    "xtb": ["tb/notch_ctrl_xtb.sv", "tb/notch_analog_bm.sv", "rtl/notch_ctrl.sv"],
}

# Each bench stops itself by simulated time. This only catches a hung simulator.
TIMEOUT_S = 300

CASE = re.compile(r"^case ([A-Za-z0-9_]+): (pass|FAIL) \((.*)\)$")
COUNT = re.compile(r"^(plan|done) = (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    pass


def parse(text):
    """Case results of one bench's output, in order: a list of (name, passed, detail).

    Every line must be a plan, case, info, done or $finish line; the plan, the case lines and the
    done count must agree, and no case may be named twice.
    """
    plan = done = None
    cases = []
    finished = False
    for line in text.splitlines():
        if not line.strip():
            continue
        m = CASE.match(line)
        if m:
            if done is not None:
                raise BenchError(f"case line after done: {line!r}")
            cases.append((m.group(1), m.group(2) == "pass", m.group(3)))
            continue
        m = COUNT.match(line)
        if m:
            key, value = m.group(1), int(m.group(2))
            if key == "plan":
                if plan is not None or cases:
                    raise BenchError(f"plan line out of place: {line!r}")
                plan = value
            else:
                if done is not None:
                    raise BenchError(f"second done line: {line!r}")
                done = value
            continue
        if line.startswith("info: "):
            continue
        if FINISH.match(line):
            finished = True
            continue
        raise BenchError(f"unparsed line: {line!r}")

    names = [name for name, _, _ in cases]
    if plan is None or done is None or not finished:
        raise BenchError("the bench did not run to its end (plan, done or $finish missing)")
    if "time_limit" in names:
        raise BenchError("the bench hit its simulated time limit")
    if len(set(names)) != len(names):
        raise BenchError("a case is named twice")
    if not (plan == done == len(cases)) or plan == 0:
        raise BenchError(f"{plan} cases planned, {len(cases)} printed, done says {done}")
    return cases


def build_and_run(name, sources, folder):
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    image.unlink(missing_ok=True)
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / s) for s in sources]
    result = subprocess.run(compile_cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.stderr:
        sys.stdout.write(result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"{name}: iverilog failed (exit {result.returncode})")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: vvp still running after {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{name}: vvp exit {result.returncode}")
    if result.stderr.strip():
        sys.stdout.write(result.stderr)
        raise BenchError(f"{name}: vvp wrote to stderr")
    try:
        return parse(result.stdout)
    except BenchError as err:
        sys.stdout.write(result.stdout)
        raise BenchError(f"{name}: {err}")


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("usage: python3 tb/logic_bench.py [FOLDER]  (default: $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    try:
        for name, sources in BENCHES.items():
            results[name] = build_and_run(name, sources, folder)
    except (BenchError, OSError, subprocess.SubprocessError) as err:
        print(f"logic_bench: {err}", file=sys.stderr)
        return 1

    for name, cases in results.items():
        for case, passed, detail in cases:
            print(f"case {case}: {'pass' if passed else 'FAIL'} ({detail})")

    misses = {name: [case for case, passed, _ in cases if not passed] for name, cases in results.items()}
    for name, failed in misses.items():
        if failed:
            print(f"{name} misses: {' '.join(failed)}")
    print(f"cases = {sum(len(cases) for cases in results.values())}")
    print(f"failures = {sum(len(failed) for failed in misses.values())}")
    print(f"reset_x_cases = {len(results['xtb'])}")
    print(f"reset_x_failures = {len(misses['xtb'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
