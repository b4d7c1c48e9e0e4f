import argparse
import csv
import pathlib
import sys
from collections import defaultdict

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def rows(path):
    path = pathlib.Path(path)
    if not path.is_file():
        sys.exit(f"plots: {path} missing")
    return list(csv.DictReader(path.open()))


def footer(fig, text):
    fig.text(0.01, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom")


def save(fig, name):
    fig.savefig(DOC / name, dpi=90)
    plt.close(fig)
    print(f"plots: wrote doc/{name}")


def series(summary, corner, view, kind):
    runs = defaultdict(list)
    for r in summary:
        if (r["corner"], r["view"], r["kind"]) == (corner, view, kind):
            runs[r["run"]].append(r)
    return [sorted(v, key=lambda r: float(r["temp_c"])) for _, v in sorted(runs.items())]


def col(run, key):
    return np.array([float(r[key]) for r in run])


def plot_dt(summary, trans, run_text):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        for run in series(summary, c, "extracted", "nominal")[:1]:
            ax.plot(col(run, "temp_c"), col(run, "dt_us"), color=COLOURS[c], label=f"{c}, model")
        pts = [r for r in trans if r["corner"] == c and r["view"] == "extracted" and r["kind"] == "nominal"]
        ax.plot([float(r["temp_c"]) for r in pts], [float(r["dt_transistors_us"]) for r in pts], "o",
                color=COLOURS[c], mfc="none", label=f"{c}, transistors")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("pulse width dt (us)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    footer(fig, "model: make model-records (extracted core, nominal); transistors: the model bench's "
                "whole-IP runs at 0/50/100 C. " + run_text)
    save(fig, "plot_dt.png")


def plot_linearity(summary, run_text):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        for view, style in (("extracted", "-"), ("schematic", "--")):
            for run in series(summary, c, view, "nominal")[:1]:
                ax.plot(col(run, "temp_c"), col(run, "endpoint_c"), style, color=COLOURS[c],
                        label=f"{c}, {view}")
    ax.axhline(0, color="0.5", lw=0.5)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("error against endpoint line (C)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    footer(fig, "model at every degree, make model-records (nominal). " + run_text)
    save(fig, "plot_linearity.png")


def plot_calibration(summary, run_text):
    fig, axes = plt.subplots(2, 2, figsize=(7.5, 5.2), sharex=True)
    for j, view in enumerate(("schematic", "extracted")):
        for i, (key, name) in enumerate((("one_point_c", "one-point (50 C, typical slope)"),
                                         ("two_point_c", "two-point (0 and 100 C)"))):
            ax = axes[i][j]
            for c in CORNERS:
                for kind, lw in (("mismatch", 0.6), ("nominal", 1.6)):
                    for k, run in enumerate(series(summary, c, view, kind)):
                        ax.plot(col(run, "temp_c"), col(run, key), color=COLOURS[c], lw=lw,
                                label=c if (kind == "nominal" and k == 0) else None)
            ax.set_title(f"{view} core: {name}", fontsize=8)
            ax.grid(alpha=0.3)
            ax.tick_params(labelsize=7)
            if j == 0:
                ax.set_ylabel("temperature error (C)", fontsize=8)
            if i == 1:
                ax.set_xlabel("temperature (C)", fontsize=8)
    axes[0][0].legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    footer(fig, "model at every degree, make model-records; thick: nominal, thin: fixed mismatch seeds. "
                + run_text)
    save(fig, "plot_calibration.png")


def plot_offset(values, run_text):
    before = [float(r["value"]) for r in values if r["row"] == "offset_untrimmed"]
    after = [float(r["value"]) for r in values if r["row"] == "offset"]
    if not before or not after:
        sys.exit("plots: values.csv has no offset or offset_untrimmed rows")
    fig, ax = plt.subplots(figsize=(6, 3.2))
    x = np.arange(1, len(before) + 1)
    ax.plot(x, before, "o", mfc="none", label="before trim")
    ax.plot(x[:len(after)], after, "s", label="after trim (logic through d_cosim)")
    for y in (-1, 1):
        ax.axhline(y, color="0.4", lw=0.6, ls="--")
    ax.set_xlabel("mismatch seed")
    ax.set_ylabel("input offset (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    footer(fig, "rows offset and offset_untrimmed, typical corner, 27 C, 30 fixed seeds. " + run_text)
    save(fig, "plot_offset.png")


def plot_startup(signoff, run_text):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    found = 0
    for c in CORNERS:
        for path in sorted((signoff / "spec" / "startup").glob(f"{c}_temp_*/startup_iref.txt")):
            temp = path.parent.name.split("_temp_")[1]
            if temp != "27":
                continue
            data = np.loadtxt(path)
            ax.plot(data[:, 0] * 1e6, np.abs(data[:, 1]) * 1e9, color=COLOURS[c], label=f"{c}, 27 C")
            found += 1
    if not found:
        sys.exit("plots: no startup_iref.txt in the signoff run")
    ax.axvline(1, color="0.5", lw=0.5, ls=":")
    ax.axvline(6, color="0.5", lw=0.5, ls=":")
    ax.set_xlim(0, 20)
    ax.set_xlabel("time (us); vdda ramps 0 to 1 us, the row reads at 6 us")
    ax.set_ylabel("Iref copy (nA)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    footer(fig, "bench startup (extracted core, real comparator as its load). " + run_text)
    save(fig, "plot_startup.png")


def main():
    ap = argparse.ArgumentParser(description="The datasheet's plots from the model's records and one signoff run; --run names the runs under each plot.")
    ap.add_argument("--signoff", default="build/signoff/notch")
    ap.add_argument("--records", default="build/records/model")
    ap.add_argument("--run", required=True)
    args = ap.parse_args()
    signoff = pathlib.Path(args.signoff)
    records = pathlib.Path(args.records)
    summary = rows(records / "summary.csv")
    trans = rows(records / "transistors.csv")
    values = rows(signoff / "spec" / "values.csv")
    plot_dt(summary, trans, args.run)
    plot_linearity(summary, args.run)
    plot_calibration(summary, args.run)
    plot_offset(values, args.run)
    plot_startup(signoff, args.run)


if __name__ == "__main__":
    main()
