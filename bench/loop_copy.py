#!/usr/bin/env python3
"""Writes the core_tian copy at the end of bench/loop.sp from netlist/notch_core.sp.

The loop bench needs the generator's loop opened at the diode connection (the drains of P3c and
N3c on vbp), which a listed cell can't show from outside; so bench/loop.sp carries a copy of the
core with those two drains on their own port dd. This script makes that copy (comments dropped).
    python3 bench/loop_copy.py          rewrite bench/loop.sp
    python3 bench/loop_copy.py --check  exit 1 if bench/loop.sp's copy differs from the netlist
Run from the project's root.
"""
import sys

NETLIST = "netlist/notch_core.sp"
BENCH = "bench/loop.sp"
HEAD = ".subckt notch_core vdda vss ramp_en ramp vref ibp ibc bgood"
OPENED = [("XP3c vbp  vbpc p3m  vdda", "XP3c dd   vbpc p3m  vdda"),
          ("XN3c vbp  vcn  n3d  vss", "XN3c dd   vcn  n3d  vss")]


def copy_of_core(src: str) -> str:
    body = src[src.index(HEAD):src.index(".ends notch_core")]
    body = body.replace(HEAD, ".subckt core_tian vdda vss ramp_en ramp vref ibp ibc bgood vbp dd")
    for old, new in OPENED:
        if old not in body:
            raise SystemExit(f"loop_copy: '{old}' not found in {NETLIST}: open the loop by hand")
        body = body.replace(old, new)
    lines = [l for l in body.splitlines() if l.strip() and not l.startswith("*")]
    return "\n".join(lines) + "\n.ends core_tian\n"


def main() -> int:
    deck = open(BENCH).read()
    k = deck.index(".subckt core_tian")
    new = deck[:k] + copy_of_core(open(NETLIST).read()) + ".end\n"
    if "--check" in sys.argv[1:]:
        if new != deck:
            print(f"loop_copy: the copy in {BENCH} differs from {NETLIST}; run python3 bench/loop_copy.py")
            return 1
        print(f"loop_copy: the copy in {BENCH} equals {NETLIST}")
        return 0
    open(BENCH, "w").write(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
