import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_LIB = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNER_LIBS = {
    "slow": [PLATFORM_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib"],
    "fast": [PLATFORM_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib"],
}
NUM_CORES = 2
FLOW_TIMEOUT_S = 1500
STA_TIMEOUT_S = 300


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_logged(cmd, log, timeout, env=None):
    """Run cmd in its own process group, output to log; on a time-out end that group."""
    with open(log, "w") as out:
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                env=env, start_new_session=True)
        try:
            rc = proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGTERM)
            proc.wait()
            fail(f"{cmd[0]} timed out after {timeout} s (log: {log})")
    if rc != 0:
        tail = "".join(open(log, errors="replace").readlines()[-30:])
        fail(f"{' '.join(map(str, cmd[:3]))} ... exited with {rc} (log: {log})\n{tail}")


def metrics(path):
    if not path.is_file():
        fail(f"missing metrics {path}")
    return json.loads(path.read_text())  # a repeated key: the last one wins


def figure(data, key, path):
    if key not in data:
        fail(f"no {key} in {path}")
    return data[key]


def last_int(pattern, path):
    if not path.is_file():
        fail(f"missing log {path}")
    found = re.findall(pattern, path.read_text(errors="replace"))
    if not found:
        fail(f"no line matching {pattern!r} in {path}")
    return int(found[-1])


def route_violations(logs):
    """Detailed-route DRC and antenna nets from the metrics, checked against the route log."""
    path = logs / "5_2_route.json"
    data = metrics(path)
    drc = int(figure(data, "detailedroute__route__drc_errors", path))
    ant = int(figure(data, "detailedroute__antenna__violating__nets", path))
    log = logs / "5_2_route.log"
    drc_log = last_int(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    ant_log = last_int(r"ANT-0002\] Found (\d+) net violations", log)
    if (drc, ant) != (drc_log, ant_log):
        fail(f"route metrics (drc {drc}, antenna {ant}) differ from its log "
             f"(drc {drc_log}, antenna {ant_log})")
    return drc, ant


def corner_slack(corner, results, work):
    env = dict(os.environ,
               STA_CORNER=corner,
               STA_LIBS=" ".join(str(p) for p in CORNER_LIBS[corner]),
               STA_ODB=str(results / "6_final.odb"),
               STA_SDC=str(results / "6_final.sdc"),
               STA_SPEF=str(results / "6_final.spef"))
    for key in ("STA_ODB", "STA_SDC", "STA_SPEF"):
        if not Path(env[key]).is_file():
            fail(f"missing {env[key]}")
    log = work / f"sta_{corner}.log"
    run_logged(["openroad", "-no_init", "-exit", "-threads", "1",
                str(FLOW / "sta_corner.tcl")], log, STA_TIMEOUT_S, env)
    text = log.read_text(errors="replace")
    slack = {}
    for check in ("setup", "hold"):
        m = re.search(rf"^sta {corner} {check}_ns = (\S+)$", text, re.M)
        if not m:
            fail(f"no {check} slack in {log}")
        value = float(m.group(1))
        if abs(value) > 1e3:
            fail(f"{check} slack {value} ns at {corner}: no constrained path (log: {log})")
        slack[check] = value
    m = re.search(rf"^sta {corner} drv = (\d+)$", text, re.M)
    if not m:
        fail(f"no slew, capacitance and fanout count in {log}")
    slack["drv"] = int(m.group(1))
    m = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if not m:
        fail(f"no parasitic annotation report in {log}")
    # the tree's dummy loads drive nothing
    bare = [pin for pin in m.group(2).split() if not re.fullmatch(r"clkload\d+/Y", pin)]
    if bare:
        fail(f"drivers without parasitics at {corner}: {' '.join(bare)} (log: {log})")
    if re.search(r"unconstrained endpoints|missing set_input_delay|missing set_output_delay",
                 text):
        fail(f"check_setup is not clean at {corner} (log: {log})")
    return slack


def main():
    start = time.monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow" / "work"
    work = work.resolve()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)  # the whole flow, every run
    orfs.mkdir(parents=True)

    run_logged(["make", "-f", str(FLOW_HOME / "Makefile"),
                f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
                f"NUM_CORES={NUM_CORES}"],
               work / "flow.log", FLOW_TIMEOUT_S)

    base = ("ihp-sg13g2", "notch_ctrl", "base")
    logs = orfs.joinpath("logs", *base)
    results = orfs.joinpath("results", *base)

    drc, ant = route_violations(logs)
    path = logs / "6_report.json"
    final = metrics(path)
    cells = int(figure(final, "finish__design__instance__count__stdcell", path))
    area = float(figure(final, "finish__design__instance__area__stdcell", path))
    die = float(figure(final, "finish__design__die__area", path))

    slack = {corner: corner_slack(corner, results, work) for corner in CORNER_LIBS}
    runtime = time.monotonic() - start

    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {ant}")
    print(f"violations = {drc + ant}")
    for corner, s in slack.items():
        print(f"setup_{corner}_ns = {s['setup']:.4f}")
        print(f"hold_{corner}_ns = {s['hold']:.4f}")
        print(f"slack_{corner}_ns = {min(s['setup'], s['hold']):.4f}")
        print(f"drv_{corner} = {s['drv']}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"runtime_s = {runtime:.0f}")


if __name__ == "__main__":
    main()
