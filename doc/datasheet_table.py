# Types out the electrical-characteristics table of doc/datasheet.md from a
# signoff run's spec/values.csv, between the two marker lines in the datasheet.
# Least, tt and greatest over the corners of each row; mismatch rows give the
# worst sample. Run by `make datasheet-table` after `signoff run`.
#   python3 doc/datasheet_table.py build/signoff/gulch_string/spec/values.csv "run name"

import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- characteristics: typed out by doc/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of characteristics -->"

# What each bench holds, for the tag: the buffer core is extracted wherever it is simulated.
TAGS = {
    "sweep": "extracted buffer", "offset": "extracted buffer", "settle": "extracted buffer",
    "atest": "extracted buffer", "supply": "extracted buffer", "ramp": "extracted buffer",
    "startup": "extracted buffer", "testmode": "extracted buffer", "loop": "extracted buffer",
    "overlap": "extracted buffer", "transfer": "extracted buffer", "tswitch": "extracted buffer",
    "tedge": "extracted buffer", "tree": "schematic", "model": "model and extracted buffer",
    "model_records": "model", "seq_bench": "RTL", "seq_flow": "routed sequencer",
}


def rows(configuration):
    """Every [[spec]] row of the configuration and its includes, in order."""
    found = []
    data = tomllib.loads(Path(configuration).read_text())
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(include)
    return found + data.get("spec", [])


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def main():
    values_csv, run = sys.argv[1], sys.argv[2]
    readings = {}
    with open(values_csv) as handle:
        for line in csv.DictReader(handle):
            readings.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"]))
    table = [f"From {run}. Least and greatest are over the corners of the row (the worst sample for a",
             "mismatch row); typical is tt where the row is read there.", "",
             "| row | what | limit | least | typical (tt) | greatest | unit | tag |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in rows("signoff/gulch_string.toml"):
        name = spec["name"]
        about = spec.get("about", "").replace("|", "\\|")
        bench = spec["figure"].split(".")[0]
        if bench not in TAGS:
            sys.exit(f"datasheet_table: no tag for bench {bench}")
        limit = " and ".join(f"{word} {spec[key]}" for key, word in (("min", "at least"), ("max", "at most"))
                             if key in spec) + (" (stretch)" if spec.get("stretch") else "")
        found = readings.get(name)
        if not found:
            table.append(f"| {name} | {about} | {limit} | not read | | | {spec.get('unit', '')} | |")
            continue
        values = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where == "tt"]
        table.append(f"| {name} | {about} | {limit} | {number(min(values))} | "
                     f"{number(typical[0]) if typical else '-'} | {number(max(values))} | {found[0][2]} | "
                     f"{TAGS[bench]} |")
    datasheet = Path("doc/datasheet.md")
    text = datasheet.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("datasheet_table: the marker lines are missing from doc/datasheet.md")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    datasheet.write_text(head + BEGIN + "\n" + "\n".join(table) + "\n" + END + tail)


if __name__ == "__main__":
    main()
