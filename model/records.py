import argparse
import csv
import datetime
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import equations as eq

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "records" / "model"
DOC = ROOT / "doc" / "model_records.md"
T_CAL_ONE = 50.0          # one-point calibration temperature, C
T_CAL_TWO = (0.0, 100.0)  # two-point calibration temperatures (the later release's slope trim)


USAGE = """The model's records at every degree, too long for CI: for each corner, with the extracted
and the schematic core, the nominal run and fixed mismatch seeds.

    python3 -m model.records [--samples N] [--corners typical,slow,fast] [--collect]

Runs `signoff sim signoff/notch.toml model` for each corner, view and kind into build/records/model/,
then writes doc/model_records.md and build/records/model/*.csv. --samples 0 runs the nominal runs
alone; --collect reads the runs already there and runs nothing."""

VIEWS = ("extracted", "schematic")


def out_folder(corner, view, kind):
    return OUT / f"{corner}_{view}_{kind}"


def command(corner, view, samples):
    folder = out_folder(corner, view, "mismatch" if samples else "nominal").relative_to(ROOT)
    cmd = ["signoff", "sim", "signoff/notch.toml", "model", "--corner", corner, "--out", str(folder)]
    if view == "schematic":
        cmd.append("--schematic")
    if samples:
        cmd += ["--samples", str(samples)]
    return cmd


def run_sim(cmd, folder):
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    folder.with_suffix(".log").write_text(proc.stdout + proc.stderr)
    return proc.returncode


def failure_reason(run_dir):
    """The model bench's own message in a run that left no table."""
    log = run_dir / "command.log"
    if not log.is_file():
        return "no command log"
    lines = [l.strip() for l in log.read_text().splitlines() if l.strip()]
    said = [l for l in lines if l.startswith("model bench failed") or "Error" in l]
    text = (said or lines or ["empty command log"])[-1]
    return text.replace(str(ROOT) + "/", "")


def read_run(run_dir):
    """One model run: its per-degree table and its printed figures, or None if it left no table."""
    table = run_dir / "model_records.csv"
    log = run_dir / "command.log"
    if not table.is_file() or not log.is_file():
        return None
    rows = list(csv.DictReader(table.open()))
    if not rows:
        return None
    temps = np.array([float(r["temp_c"]) for r in rows])
    dt = np.array([float(r["dt_us"]) for r in rows]) * 1e-6
    sigma = np.array([float(r["sigma_ns"]) for r in rows]) * 1e-9
    sigma_khz = np.array([float(r["sigma_1khz_ns"]) for r in rows]) * 1e-9
    figs = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    steps = sorted(int(k.rsplit("_", 1)[1]) for k in figs if k.startswith("dt_transistors_us_"))
    return {"temps": temps, "dt": dt, "sigma": sigma, "sigma_khz": sigma_khz, "figs": figs,
            "steps": steps, "name": run_dir.name}


def collect(corner, view, samples):
    """The runs of one signoff sim: (finished runs, failed runs as 'name: reason', expected count)."""
    kind = "mismatch" if samples else "nominal"
    base = out_folder(corner, view, kind) / "spec" / "model"
    dirs = sorted(d for d in base.glob("*") if d.is_dir()) if base.is_dir() else []
    done, failed = [], []
    for d in dirs:
        r = read_run(d)
        if r is None:
            failed.append(f"{corner}, {view}, {kind}, run {d.name}: {failure_reason(d)}")
        else:
            done.append(r)
    expected = samples if samples else 1
    if len(dirs) < expected:
        failed.append(f"{corner}, {view}, {kind}: {expected - len(dirs)} of {expected} runs left "
                      "no folder")
    return done, failed, expected


def fig(run, name):
    value = run["figs"].get(name)
    return float(value) if value is not None else float("nan")


def text(value, fmt):
    return "-" if value is None or not np.isfinite(value) else format(value, fmt)


def main():
    ap = argparse.ArgumentParser(description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--samples", type=int, default=4, help="mismatch seeds a corner and view (0: none)")
    ap.add_argument("--corners", default="typical,slow,fast")
    ap.add_argument("--collect", action="store_true",
                    help="read the runs already in build/records/model, run nothing")
    args = ap.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    kinds = [("nominal", 0)] + ([("mismatch", args.samples)] if args.samples else [])
    runs, expected, failures, commands = {}, {}, [], []
    for corner in corners:
        for view in VIEWS:
            for kind, samples in kinds:
                cmd = command(corner, view, samples)
                commands.append(" ".join(cmd))
                if not args.collect:
                    rc = run_sim(cmd, out_folder(corner, view, kind))
                    if rc != 0:
                        failures.append(f"`{' '.join(cmd)}` exited with {rc}")
                done, failed, n = collect(corner, view, samples)
                runs[(corner, view, kind)] = done
                expected[(corner, view, kind)] = n
                failures += failed

    # the reading line: the typical corner's extracted nominal run, and no other run in its place
    typ = runs.get(("typical", "extracted", "nominal"))
    line = eq.line(typ[0]["temps"], typ[0]["dt"]) if typ else None

    with (OUT / "transistors.csv").open("w") as f:
        f.write("corner,view,kind,run,temp_c,dt_model_us,dt_transistors_us\n")
        for (corner, view, kind), rs in sorted(runs.items()):
            for k, r in enumerate(rs):
                for t in r["steps"]:
                    f.write(f"{corner},{view},{kind},{k},{t},{r['figs'].get(f'dt_model_us_{t}', 'nan')},"
                            f"{r['figs'][f'dt_transistors_us_{t}']}\n")

    summary = OUT / "summary.csv"
    with summary.open("w") as f:
        f.write("corner,view,kind,run,temp_c,dt_us,sigma_ns,endpoint_c,one_point_c,two_point_c,"
                "sigma_1khz_ns\n")
        for (corner, view, kind), rs in sorted(runs.items()):
            for k, r in enumerate(rs):
                e_end = eq.endpoint_error(r["temps"], r["dt"])
                e_one = (eq.one_point_error(r["temps"], r["dt"], line[1], T_CAL_ONE) if line
                         else np.full(len(r["temps"]), np.nan))
                e_two = eq.two_point_error(r["temps"], r["dt"], *T_CAL_TWO)
                r.update(e_end=e_end, e_one=e_one, e_two=e_two,
                         slope=(r["dt"][-1] - r["dt"][0]) / (r["temps"][-1] - r["temps"][0]))
                for i, t in enumerate(r["temps"]):
                    f.write(f"{corner},{view},{kind},{k},{t:g},{r['dt'][i]*1e6:.6f},"
                            f"{r['sigma'][i]*1e9:.4f},{e_end[i]:.4f},{e_one[i]:.4f},{e_two[i]:.4f},"
                            f"{r['sigma_khz'][i]*1e9:.4f}\n")

    gen = "python3 -m model.records" + (f" --samples {args.samples}" if args.samples != 4 else "")
    gen += f" --corners {args.corners}" if args.corners != "typical,slow,fast" else ""
    gen += " --collect" if args.collect else ""
    lines = ["# Model records", ""]
    lines.append(f"Generated by `{gen}` (model/records.py) on {datetime.date.today().isoformat()}; do "
                 "not edit by hand. Each row comes from the model bench's own runs of its corner, core "
                 "and kind alone (block runs at the corner, the model at every degree, the whole IP on "
                 "transistors at 0 to 100 C in 10 C steps); mismatch rows use signoff's fixed seeds. "
                 "A run that failed is listed below as failed and gives no figure; no other run's "
                 "values stand in for it.")
    lines.append("")
    lines.append("Runs: " + "; ".join(f"`{c}`" for c in commands))
    lines.append("")
    if line:
        a, b = line
        lines.append(f"Reading line (typical corner, extracted core, nominal): dt = {a*1e6:.4f} us "
                     f"{b*1e9:+.3f} ns/C x T. One-point calibration at {T_CAL_ONE:g} C with that slope; "
                     f"two-point calibration at {T_CAL_TWO[0]:g} and {T_CAL_TWO[1]:g} C (the later "
                     "release's production trim of the slope).")
    else:
        lines.append("Reading line: none, the typical corner's extracted nominal run failed; the "
                     "one-point errors are not given.")
    lines.append("")
    lines.append("Linearity is the largest error against the line through the run's own 0 and 100 C "
                 "points: the model at every degree, and the transistors at 10 C steps (the linearity "
                 "row's grid) with the gap between the two. sigma_dt is an estimate from .noise "
                 "(ngspice has no periodic noise analysis; its devices are silent in transient), with "
                 "the noise counted from 1 Hz and from 1 kHz up.")
    lines.append("")
    lines.append("| corner | core | kind | runs | dt at 0 / 50 / 100 C (us) | model vs transistors, worst (%) "
                 "| linearity, model every degree (C) | linearity, transistors 10 C steps (C) "
                 "| gap (C) | resolution (C per count) | sigma_dt from 1 Hz / 1 kHz, worst (ns) "
                 "| slope spread (ns/C, sd) | one-point error (C) | two-point error (C) |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        for view in VIEWS:
            for kind, _ in kinds:
                rs = runs[(corner, view, kind)]
                n = expected[(corner, view, kind)]
                head = f"| {corner} | {view} | {kind} | {len(rs)} of {n} |"
                if not rs:
                    lines.append(head + " failed | | | | | | | | | |")
                    continue
                dts = " / ".join(f"{np.interp(t, rs[0]['temps'], rs[0]['dt'])*1e6:.3f}"
                                 for t in (0, 50, 100))
                if len(rs) > 1:
                    dts += f" (seed {rs[0]['name']})"
                errs = max(fig(r, "error_pct") for r in rs)
                lin = max(np.abs(r["e_end"]).max() for r in rs)
                lin_t = max(fig(r, "linearity_transistors_c") for r in rs)
                gap = max(fig(r, "lin_gap_c") for r in rs)
                slopes = np.array([r["slope"] for r in rs]) * 1e9
                spread = f"{slopes.std(ddof=1):.3f}" if len(slopes) > 1 else "-"
                res = max(abs(10e-9 / r["slope"]) for r in rs)
                sig = (f"{max(r['sigma'].max() for r in rs)*1e9:.2f} / "
                       f"{max(r['sigma_khz'].max() for r in rs)*1e9:.2f}")
                one = max(np.abs(r["e_one"]).max() for r in rs)
                two = max(np.abs(r["e_two"]).max() for r in rs)
                lines.append(f"{head} {dts} | {text(errs, '.3f')} | {lin:.2f} | {text(lin_t, '.2f')} | "
                             f"{text(gap, '.2f')} | {res:.3f} | {sig} | {spread} | {text(one, '.2f')} | "
                             f"{two:.2f} |")
    lines.append("")
    lines.append("Figures of a row are the worst over its finished runs, at every degree from 0 to 100 C.")
    lines.append("")
    if failures:
        lines.append("Failed runs (no figure in the table above comes from them):")
        lines += [f"- {x}" for x in failures]
    else:
        lines.append("Every run finished.")
    body = "\n".join(lines) + "\n"
    if str(ROOT) in body:
        sys.exit("records: a machine path would go into the records")
    DOC.write_text(body)
    sheet = ROOT / "doc" / "datasheet.md"
    sheet_body = sheet.read_text()
    pat = re.compile(r"(<!-- model: begin -->\n).*?(<!-- model: end -->)", re.S)
    if not pat.search(sheet_body):
        sys.exit("records: no model markers in doc/datasheet.md")
    table = [l for l in lines if l.startswith("|")]
    part = ("*Generated by `python3 -m model.records` from the runs listed in doc/model_records.md; "
            "the same table as there.*\n\n" + "\n".join(table))
    sheet.write_text(pat.sub(lambda m: m.group(1) + part + "\n" + m.group(2), sheet_body))
    print(f"records: wrote {DOC.relative_to(ROOT)} and {summary.relative_to(ROOT)}")
    if failures:
        print("records: failed runs:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    main()
