import csv
import pathlib
import re
import sys

from . import equations as eq

T_CLK = 10e-9
USAGE = """The host's count read as a temperature through the typical corner's line from the model.

    python3 -m model.reading MODEL_RECORDS_CSV SYSTEM_RUN_LOG

T = (N * 10 ns - a) / b, where dt = a + b T is the least-squares line of the model's dt over 0 to
100 C (model_records.csv of a model bench run at the typical corner), and N is the host's count
of the system bench's first conversion.
"""


def main(records, log):
    rows = list(csv.DictReader(open(records)))
    if not rows:
        sys.exit(f"reading: {records} is empty")
    temps = [float(r["temp_c"]) for r in rows]
    dt = [float(r["dt_us"]) * 1e-6 for r in rows]
    a, b = eq.line(temps, dt)
    text = open(log).read()
    counts = dict(re.findall(r"^(count_\d+) = (\S+)$", text, re.M))
    deck = pathlib.Path(log).with_name("run.sp")
    temp = re.search(r"^\.temp (\S+)", deck.read_text(), re.M) if deck.is_file() else None
    if "count_1" not in counts:
        sys.exit(f"reading: no count_1 in {log}")
    n = float(counts["count_1"])
    reading = (n * T_CLK - a) / b
    print(f"typical line from the model: dt = {a * 1e6:.4f} us {b * 1e9:+.3f} ns/C x T")
    for k in sorted(counts, key=lambda s: int(s.split("_")[1])):
        n = float(counts[k])
        print(f"{k} = {n:g} counts -> reading {(n * T_CLK - a) / b:.1f} C")
    print(f"reading = {reading:.1f} C (host count {float(counts['count_1']):g}); "
          f"the bench's temperature: {temp.group(1) if temp else 'not found in the log'} C")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    main(sys.argv[1], sys.argv[2])
