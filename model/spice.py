import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"


class RunError(RuntimeError):
    """A block run that failed, or left a file the model can't read."""


def kit_file(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    path = pathlib.Path(pdk, "ihp-sg13g2", *parts)
    if not path.exists():
        raise RunError(f"kit file missing: {path}")
    return path


def spiceinit():
    """The kit's compiled device models, loaded by each run from its own folder."""
    osdi = kit_file("libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def write_deck(folder, deck, header, netlist, **fields):
    """A run deck: title, the corner's header, the cells, kit cells, wires, then the deck's body."""
    text = (DECKS / deck).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.split(".control")[0] + text.split(".control")[-1].split(".endc")[0]:
        left = [w for w in text.split() if w.startswith("@") and w.endswith("@")]
        if left:
            raise RunError(f"{deck}: fields not given: {left}")
    title, body = text.split("\n", 1)
    stdcells = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    front = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {stdcells}",
             f".include {ROOT / 'netlist' / 'notch_wires.sp'}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / (pathlib.Path(deck).stem + ".sp")
    path.write_text("\n".join(front) + "\n" + body)
    return path


def run(folder, deck, header, netlist, timeout_s=1800, **fields):
    """Runs one deck in its own folder; returns the log. Any ngspice error is a failed run."""
    folder = pathlib.Path(folder)
    path = write_deck(folder, deck, header, netlist, **fields)
    log = folder / (path.stem + ".log")
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise RunError(f"{deck}: ngspice ran past {timeout_s} s") from exc
    log.write_text(proc.stdout + proc.stderr)
    text = proc.stdout + proc.stderr
    bad = [l for l in text.splitlines()
           if "error:" in l.lower() or l.lower().startswith("error") or "timestep too small" in l
           or "simulation interrupted" in l.lower() or "no such vector" in l.lower()
           or "aborted" in l.lower() or "not available" in l.lower()]
    if proc.returncode != 0 or bad:
        raise RunError(f"{deck}: ngspice failed (exit {proc.returncode}): "
                       + "; ".join(bad[:3]) + f" (log {log})")
    return text
