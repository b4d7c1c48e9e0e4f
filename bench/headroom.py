#!/usr/bin/env python3
"""Headroom by role: runs bench/headroom.sp at the corners of tests/cases/headroom.toml and at 0, 50
and 100 C, and judges each listed device by its role there.

  saturated  VDS - VDsat >= 50 mV in every run
  diode      not judged (VDS = VGS by construction)
  held       the drain current of `current` (the device itself unless listed) against the diode
             `ref`'s, from the same run: within 0.5 % in the signal path, 2 % for bias copies
  level      judged by the supply level's rows, not here

Fails (exit 1) on any miss, and on a device without a role, a role for a device the deck does not
list, a run that is missing, a line it cannot read, or an operating point that is not at the
comparator's threshold.
"""
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

DECK = "bench/headroom.sp"
CASES = "tests/cases/headroom.toml"
TEMPS = (0.0, 50.0, 100.0)
SAT_MV = 50.0                               # VDS - VDsat of a saturated device
PATH_PCT = {"signal": 0.5, "bias": 2.0}     # a held copy's current error
ROLES = ("saturated", "diode", "held", "level")
TRIP_FRACTION = 0.1                         # trip within 10 % of vdda/2 at the operating point
CHECK_MV = 0.1                              # the transient's threshold against the operating point's


class HeadroomError(Exception):
    pass


def short(name):
    """The deck's name less the kit device's inner instance: xcore.xp3.nsg13_lv_pmos -> xcore.xp3."""
    return name.rsplit(".", 1)[0]


def expected_devices(deck_text):
    names = []
    for line in deck_text.splitlines():
        m = re.match(r"set devs = \( \$devs (.*) \)\s*$", line)
        if m:
            names += m.group(1).split()
    if not names:
        raise HeadroomError("no device list in the deck")
    return names


def load_roles(cases, names):
    """cases: the parsed tests/cases/headroom.toml; names: the deck's list. {short name: entry}."""
    entries = cases.get("device")
    if not isinstance(entries, list) or not entries:
        raise HeadroomError("no device roles in " + CASES)
    listed = [short(n) for n in names]
    roles = {}
    for e in entries:
        if not isinstance(e, dict) or not isinstance(e.get("name"), str):
            raise HeadroomError("a device entry without a name: %r" % (e,))
        n = e["name"]
        if n in roles:
            raise HeadroomError("%s has two roles" % n)
        if e.get("role") not in ROLES:
            raise HeadroomError("%s: role %r is none of %s" % (n, e.get("role"), ", ".join(ROLES)))
        keys = {"name", "role"} | ({"ref", "path", "current"} if e["role"] == "held" else set())
        if set(e) - keys:
            raise HeadroomError("%s: unknown keys %s" % (n, ", ".join(sorted(set(e) - keys))))
        if e["role"] == "held":
            if e.get("path") not in PATH_PCT:
                raise HeadroomError("%s: path %r is neither signal nor bias" % (n, e.get("path")))
            current = e.get("current", [n])
            if not isinstance(current, list) or not current:
                raise HeadroomError("%s: current is not a list of devices" % n)
            for d in [e.get("ref")] + current:
                if d not in listed:
                    raise HeadroomError("%s: %r is not in the deck's list" % (n, d))
        roles[n] = e
    unknown = [n for n in roles if n not in listed]
    if unknown:
        raise HeadroomError("roles for devices the deck does not list: " + ", ".join(unknown))
    without = [n for n in listed if n not in roles]
    if without:
        raise HeadroomError("%d devices without a role, first %s" % (len(without), without[0]))
    return roles


def parse_run(log_text, names):
    """{short name: (VDS - VDsat, VDS, VDsat in mV, drain current in nA)} of each listed device."""
    values = {}
    for line in log_text.splitlines():
        if line.startswith("headroom "):
            parts = line.split()
            if len(parts) != 6:
                raise HeadroomError("unreadable line: " + line.strip())
            try:
                nums = tuple(float(x) for x in parts[2:])
            except ValueError:
                raise HeadroomError("unreadable value: " + line.strip())
            if not all(math.isfinite(x) for x in nums):
                raise HeadroomError("unreadable value: " + line.strip())
            values[short(parts[1])] = nums
    missing = [n for n in names if short(n) not in values]
    if missing:
        raise HeadroomError("%d devices not read, first %s" % (len(missing), missing[0]))
    return values


def number(log_text, key):
    m = re.search(r"^%s = (\S+)\s*$" % key, log_text, re.M)
    if not m:
        raise HeadroomError("no %s" % key)
    try:
        value = float(m.group(1))
    except ValueError:
        raise HeadroomError("unreadable %s: %s" % (key, m.group(1)))
    if not math.isfinite(value):
        raise HeadroomError("unreadable %s: %s" % (key, m.group(1)))
    return value


def check_threshold(log_text):
    """The operating point must sit at the comparator's threshold, and agree with the transient's."""
    trip, vdd = number(log_text, "trip_v"), number(log_text, "vdda_v")
    if abs(trip - vdd / 2) > TRIP_FRACTION * vdd:
        raise HeadroomError("trip at %g V, not at the threshold" % trip)
    th, th_tran = number(log_text, "threshold_mv"), number(log_text, "threshold_tran_mv")
    if abs(th - th_tran) > CHECK_MV:
        raise HeadroomError("threshold %.4f mV at the operating point, %.4f mV from the transient"
                            % (th, th_tran))
    return th, th_tran


def held_error_pct(values, entry):
    """The largest error of the listed currents against the diode's, in %, and its device."""
    ref = values[entry["ref"]][3]
    if ref <= 0:
        raise HeadroomError("%s: the diode %s carries no current" % (entry["name"], entry["ref"]))
    worst = None
    for d in entry.get("current", [entry["name"]]):
        err = 100.0 * (values[d][3] / ref - 1.0)
        if worst is None or abs(err) > abs(worst[0]):
            worst = (err, d)
    return worst


def judge(runs, roles):
    """runs: {where: {short name: values}}. One verdict a device: (name, role, figure, limit, where,
    detail, ok); figure None for a role not judged here."""
    out = []
    for n, e in roles.items():
        role = e["role"]
        if role in ("diode", "level"):
            out.append((n, role, None, None, "", "", True))
            continue
        worst = None
        for where in sorted(runs):
            v = runs[where]
            if role == "saturated":
                key = v[n][0]
                item = (key, where, "VDS %.0f, VDsat %.0f mV" % (v[n][1], v[n][2]))
                if worst is None or key < worst[0]:
                    worst = item
            else:
                err, d = held_error_pct(v, e)
                item = (err, where, "%s against %s; %s's own VDS - VDsat %.0f mV"
                        % (d, e["ref"], n.split(".")[-1], v[n][0]))
                if worst is None or abs(err) > abs(worst[0]):
                    worst = item
        if role == "saturated":
            out.append((n, role, worst[0], SAT_MV, worst[1], worst[2], worst[0] >= SAT_MV))
        else:
            limit = PATH_PCT[e["path"]]
            out.append((n, role + " (" + e["path"] + ")", worst[0], limit, worst[1], worst[2],
                        abs(worst[0]) <= limit))
    return out


def group_key(name):
    """Copies of one device (the comparator's, the core's bias sinks) differ only in their number."""
    if name.startswith("xcomp.") or re.match(r"xcore\.xni\d", name):
        return re.sub(r"\d+(c?)$", r"#\1", name)
    return name


def grouped(verdicts):
    """One row a group of copies of one role: its worst member (a miss before a pass)."""
    groups, order = {}, []
    for v in verdicts:
        key = (group_key(v[0]), v[1])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(v)
    rows = []
    for key in order:
        members = groups[key]
        if members[0][2] is None:
            worst = members[0]
        elif members[0][1] == "saturated":
            worst = min(members, key=lambda v: (v[6], v[2]))
        else:
            worst = min(members, key=lambda v: (v[6], -abs(v[2])))
        label = members[0][0]
        if len(members) > 1:
            label = "%s-%s" % (members[0][0], members[-1][0].split(".")[-1])
        rows.append((label, len(members), worst))
    return rows


def table(rows):
    out = ["| device | role | least margin (mV) or largest current error (%) | limit | where | detail |",
           "|---|---|---|---|---|---|"]
    for label, count, (name, role, fig, limit, where, detail, ok) in rows:
        if fig is None:
            what = "not judged" if role == "diode" else "the level rows"
            out.append("| %s | %s | %s | | | |" % (label, role, what))
            continue
        if role == "saturated":
            value, lim = "%.0f" % fig, ">= %.0f" % limit
        else:
            value, lim = "%+.3f" % fig, "within %.1f" % limit
        if not ok:
            value = "**%s**" % value
        if count > 1 and role == "saturated":
            detail = (detail + ", " if detail else "") + name.split(".")[-1]
        out.append("| %s | %s | %s | %s | %s | %s |" % (label, role, value, lim, where, detail))
    return "\n".join(out)


def signoff_config(cases):
    """The run's configuration: the product's, with the headroom corners and bench (the roles stay
    out; signoff reads no key it does not know)."""
    def value(x):
        if isinstance(x, str):
            return '"%s"' % x
        if isinstance(x, dict):
            return "{" + ", ".join("%s = %s" % (k, value(v)) for k, v in x.items()) + "}"
        return repr(x)
    lines = ['include = "signoff/notch.toml"', 'name = "notch-headroom"']
    for table_name in ("corner", "bench"):
        for t in cases[table_name]:
            lines += ["", "[[%s]]" % table_name] + ["%s = %s" % (k, value(v)) for k, v in t.items()]
    return "\n".join(lines) + "\n"


def collect(out_dir, cases, names):
    runs, checks = {}, {}
    for corner in [c["name"] for c in cases["corner"]]:
        logs = glob.glob(os.path.join(out_dir, corner, "spec", "headroom", "*", "run.log"))
        temps = {}
        for log in logs:
            m = re.search(r"_temp_([0-9.]+)$", os.path.basename(os.path.dirname(log)))
            if m:
                temps[float(m.group(1))] = log
        for t in TEMPS:
            where = "%s, %g C" % (corner, t)
            if t not in temps:
                raise HeadroomError("no run at " + where)
            text = open(temps[t]).read()
            try:
                checks[where] = check_threshold(text)
                runs[where] = parse_run(text, names)
            except HeadroomError as e:
                raise HeadroomError("%s: %s" % (where, e))
    return runs, checks


def run_all(out_dir, cases):
    os.makedirs(out_dir, exist_ok=True)
    config = os.path.join(out_dir, "notch.toml")
    with open(config, "w") as f:
        f.write(signoff_config(cases))
    temps = ",".join("%g" % t for t in TEMPS)
    for corner in [c["name"] for c in cases["corner"]]:
        print("== %s at %s C" % (corner, temps), flush=True)
        with open(os.path.join(out_dir, corner + ".txt"), "w") as log:
            subprocess.run(["signoff", "sim", config, "headroom", "--corner", corner, "--at", "temp=" + temps,
                            "--schematic", "--samples", "0", "-j", "3", "--out", os.path.join(out_dir, corner)],
                           stdout=log, stderr=subprocess.STDOUT)


def main():
    args = sys.argv[1:]
    only_table = "--table" in args
    args = [a for a in args if a != "--table"]
    out_dir = args[0] if args else "build/headroom"
    try:
        names = expected_devices(open(DECK).read())
        with open(CASES, "rb") as f:
            cases = tomllib.load(f)
        roles = load_roles(cases, names)
        if not only_table:
            run_all(out_dir, cases)
        runs, checks = collect(out_dir, cases, names)
        verdicts = judge(runs, roles)
    except (HeadroomError, OSError, tomllib.TOMLDecodeError) as e:
        print("headroom: FAIL, %s" % e)
        return 1
    text = table(grouped(verdicts))
    worst_check = max(abs(a - b) for a, b in checks.values())
    text += ("\n\nThreshold of each run's operating point against its transient's: %.3f mV apart at most "
             "(at most %.1f)." % (worst_check, CHECK_MV))
    with open(os.path.join(out_dir, "table.md"), "w") as f:
        f.write(text + "\n")
    print(text)
    misses = [v for v in verdicts if not v[6]]
    judged = [v for v in verdicts if v[2] is not None]
    print("headroom: %d devices in %d runs, %d judged (%d saturated, %d held), %d not judged here; %d missed"
          % (len(verdicts), len(runs), len(judged), sum(v[1] == "saturated" for v in judged),
             sum(v[1] != "saturated" for v in judged), len(verdicts) - len(judged), len(misses)))
    for v in misses:
        print("  miss: %s (%s) %.3g at %s, %s" % (v[0], v[1], v[2], v[4], v[5]))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
