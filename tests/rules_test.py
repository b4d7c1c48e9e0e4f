"""Cases for layout/rules.py: small layouts from tests/cases/rules/, each with its expected counts."""
import glob
import os
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

OUT = os.path.join(ROOT, "build", "tests", "rules")


def build_case(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    expect = {}
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "expect":
            expect[words[1]] = int(words[2])
        elif words[0] == "box":
            layer, datatype = (int(v) for v in words[1].split("/"))
            x1, y1, x2, y2 = (float(v) for v in words[2:6])
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
        else:
            raise SystemExit(f"rules_test: {path}: unknown line '{line.strip()}'")
    if not expect:
        raise SystemExit(f"rules_test: {path}: no expected count")
    gds = os.path.join(OUT, os.path.basename(path).replace(".txt", ".gds"))
    layout.write(gds)
    return gds, expect


def counts(gds):
    layout, top = rules.load(gds)
    found = {"LU.b": rules.lu_b(layout, top)[0]}
    for rule, layer, space, width, run in rules.WIDE_SPACING:
        found[rule] = rules.wide_spacing(layout, top, layer, space, width, run)[0]
    return found


def script_fails_on(path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "rules.py"), path],
                            capture_output=True, text=True)
    return result.returncode != 0


def main():
    os.makedirs(OUT, exist_ok=True)
    passed, misses = 0, []

    for case in sorted(glob.glob(os.path.join(HERE, "cases", "rules", "*.txt"))):
        name = os.path.basename(case)
        gds, expect = build_case(case)
        found = counts(gds)
        wrong = {rule: (want, found[rule]) for rule, want in expect.items() if found[rule] != want}
        if wrong:
            misses.append(f"{name}: " + ", ".join(f"{r} expected {w} found {f}" for r, (w, f) in wrong.items()))
        else:
            passed += 1

    # inputs that must fail: no file, a file that is not GDS, a layout with nothing to check
    garbled = os.path.join(OUT, "garbled.gds")
    with open(garbled, "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58not a stream file")
    empty = db.Layout()
    empty.create_cell("EMPTY")
    empty_gds = os.path.join(OUT, "empty.gds")
    empty.write(empty_gds)
    for label, path in [("missing file", os.path.join(OUT, "no_such.gds")),
                        ("garbled file", garbled), ("empty layout", empty_gds)]:
        if script_fails_on(path):
            passed += 1
        else:
            misses.append(f"{label}: layout/rules.py passed it")

    for miss in misses:
        print(f"miss: {miss}")
    print(f"rules: {passed} passed, {len(misses)} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
