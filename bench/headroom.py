#!/usr/bin/env python3
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

DECK = "bench/headroom.sp"
CORNERS = "tests/cases/headroom.toml"
TEMPS = "0,50,100"
LIMIT_MV = 50.0


class HeadroomError(Exception):
    pass


def expected_devices(deck_text):
    names = []
    for line in deck_text.splitlines():
        m = re.match(r"set devs = \( \$devs (.*) \)\s*$", line)
        if m:
            names += m.group(1).split()
    if not names:
        raise HeadroomError("no device list in the deck")
    return names


def parse_run(log_text, names):
    """Margin, VDS and VDsat (mV) of each named device, and the run's trip level against vdda/2."""
    values = {}
    for line in log_text.splitlines():
        if line.startswith("headroom "):
            parts = line.split()
            if len(parts) != 5:
                raise HeadroomError("unreadable line: " + line.strip())
            try:
                nums = [float(x) for x in parts[2:]]
            except ValueError:
                raise HeadroomError("unreadable value: " + line.strip())
            if not all(math.isfinite(x) for x in nums):
                raise HeadroomError("unreadable value: " + line.strip())
            values[parts[1]] = tuple(nums)
    missing = [n for n in names if n not in values]
    if missing:
        raise HeadroomError("%d devices not read, first %s" % (len(missing), missing[0]))
    return values


def operating_point_ok(log_text):
    trip = re.search(r"^trip_v = (\S+)", log_text, re.M)
    vdd = re.search(r"^vdda_v = (\S+)", log_text, re.M)
    return trip, vdd


def least(runs, names):
    """runs: {where: {device: (margin, vds, vdsat)}}; the least margin of each device and where."""
    worst = {}
    for where in sorted(runs):
        for n in names:
            m = runs[where][n]
            if n not in worst or m[0] < worst[n][0][0]:
                worst[n] = (m, where)
    return worst


def short(name):
    return name.rsplit(".", 1)[0]


def group_key(name):
    """Copies of one device (the comparator's, the core's bias sinks) differ only in their number."""
    s = short(name)
    if s.startswith("xcomp.") or re.match(r"xcore\.xni\d", s):
        return re.sub(r"\d+(c?)$", r"#\1", s)
    return s


def grouped(worst, names):
    """One row a group of copies, with the least of its members."""
    groups, order = {}, []
    for n in names:
        key = group_key(n)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(n)
    rows = []
    for key in order:
        members = groups[key]
        n = min(members, key=lambda x: worst[x][0][0])
        label = short(members[0])
        if len(members) > 1:
            label = "%s-%s" % (short(members[0]), short(members[-1]).split(".")[-1])
        rows.append((label, short(n), worst[n]))
    return rows


def table(rows):
    out = ["| device | least VDS - VDsat (mV) | VDS (mV) | VDsat (mV) | where | copy |",
           "|---|---|---|---|---|---|"]
    for label, member, ((m, vds, vdsat), where) in rows:
        mark = "**%.0f**" % m if m < LIMIT_MV else "%.0f" % m
        out.append("| %s | %s | %.0f | %.0f | %s | %s |" % (label, mark, vds, vdsat, where,
                                                          member if member != label else ""))
    return "\n".join(out)


def collect(out_dir, names):
    runs = {}
    corners = [c["name"] for c in tomllib.load(open(CORNERS, "rb"))["corner"]]
    for corner in corners:
        logs = sorted(glob.glob(os.path.join(out_dir, corner, "spec", "headroom", "*", "run.log")))
        temps = {}
        for log in logs:
            m = re.search(r"_temp_([0-9.]+)$", os.path.basename(os.path.dirname(log)))
            if m:
                temps[float(m.group(1))] = log
        for t in [float(x) for x in TEMPS.split(",")]:
            if t not in temps:
                raise HeadroomError("no run at %s, %g C" % (corner, t))
            text = open(temps[t]).read()
            trip, vdd = operating_point_ok(text)
            if not trip or not vdd:
                raise HeadroomError("%s, %g C: no threshold operating point" % (corner, t))
            if abs(float(trip.group(1)) - float(vdd.group(1)) / 2) > 0.1 * float(vdd.group(1)):
                raise HeadroomError("%s, %g C: trip at %s V, not at the threshold" % (corner, t, trip.group(1)))
            try:
                runs["%s, %g C" % (corner, t)] = parse_run(text, names)
            except HeadroomError as e:
                raise HeadroomError("%s, %g C: %s" % (corner, t, e))
    return runs


def run_all(out_dir):
    os.makedirs(out_dir, exist_ok=True)
    config = os.path.join(out_dir, "notch.toml")
    with open(config, "w") as f:
        f.write('include = "signoff/notch.toml"\nname = "notch-headroom"\n' + open(CORNERS).read())
    corners = [c["name"] for c in tomllib.load(open(CORNERS, "rb"))["corner"]]
    for corner in corners:
        print("== %s at %s C" % (corner, TEMPS), flush=True)
        with open(os.path.join(out_dir, corner + ".txt"), "w") as log:
            subprocess.run(["signoff", "sim", config, "headroom", "--corner", corner, "--at", "temp=" + TEMPS,
                            "--schematic", "--samples", "0", "-j", "2", "--out", os.path.join(out_dir, corner)],
                           stdout=log, stderr=subprocess.STDOUT)


def main():
    args = sys.argv[1:]
    only_table = "--table" in args
    args = [a for a in args if a != "--table"]
    out_dir = args[0] if args else "build/headroom"
    names = expected_devices(open(DECK).read())
    if not only_table:
        run_all(out_dir)
    try:
        runs = collect(out_dir, names)
    except HeadroomError as e:
        print("headroom: FAIL, %s" % e)
        return 1
    worst = least(runs, names)
    text = table(grouped(worst, names))
    with open(os.path.join(out_dir, "table.md"), "w") as f:
        f.write(text + "\n")
    print(text)
    low = [n for n in names if worst[n][0][0] < LIMIT_MV]
    print("headroom: %d devices read in %d runs; %d below %g mV" % (len(names), len(runs), len(low), LIMIT_MV))
    return 1 if low else 0


if __name__ == "__main__":
    sys.exit(main())
