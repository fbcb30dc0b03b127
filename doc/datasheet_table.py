# Types out the electrical-characteristics table of doc/datasheet.md from a
# signoff run's spec/values.csv, between the two marker lines in the datasheet, and
# the table of figures that the benches print beside their rows, from the run logs
# in the same folder. Least, tt and greatest over the corners of each row; mismatch
# rows give the worst sample. Run by `make datasheet-table` after `signoff run`.
#   python3 doc/datasheet_table.py build/signoff/gulch_string/spec/values.csv "run name"

import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- characteristics: typed out by doc/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of characteristics -->"

# What each bench holds, for the tag: the buffer core, the string and the tree are extracted
# wherever they are simulated (the bias block and the ATEST switch are schematics).
DAC = "extracted buffer, string and tree"
TAGS = {
    "sweep": DAC, "offset": DAC, "settle": DAC, "atest": DAC, "supply": DAC, "ramp": DAC,
    "startup": DAC, "testmode": DAC, "loop": DAC, "pd": DAC, "glitch": DAC, "psrr": DAC,
    "noise": DAC, "peaking": DAC,
    "overlap": "extracted buffer", "transfer": "extracted buffer", "tswitch": "extracted buffer",
    "tedge": "extracted buffer", "model_records": "model", "seq_bench": "RTL",
    "seq_flow": "routed sequencer", "spectrum": "model", "spectrum_check": f"model and {DAC}",
}
# a figure whose bench also runs the model beside the transistors
FIGURE_TAGS = {"sweep.model_dev_lsb": f"model and {DAC}"}

FIGURES_BEGIN = "<!-- figures: typed out by doc/datasheet_table.py, do not edit by hand -->"
FIGURES_END = "<!-- end of figures -->"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Figures that the benches print beside their rows: bench, name, what, unit.
FIGURES = [
    ("sweep", "zero_signed_lsb", "zero-code error, OUT at code 0 against VREFL", "LSB"),
    ("sweep", "fs_signed_lsb", "full-scale error, OUT at code 255 against VREFL + 255 LSB", "LSB"),
    ("sweep", "gain_signed_pct", "gain error, (OUT(255) - OUT(0)) against 255 LSB", "%"),
    ("psrr", "psrr_dc_db", "PSRR at 10 Hz, code 128", "dB"),
    ("psrr", "psrr_10k_db", "PSRR at 10 kHz, code 128", "dB"),
    ("psrr", "psrr_1m_db", "PSRR at 1 MHz, code 128", "dB"),
    ("psrr", "rout_ohm", "output resistance at 10 Hz, code 128", "Ohm"),
    ("noise", "noise_1k_nv", "output noise density at 1 kHz, code 128", "nV/rtHz"),
    ("noise", "noise_100k_nv", "output noise density at 100 kHz, code 128", "nV/rtHz"),
    ("noise", "noise_uvrms", "output noise, 10 Hz to 1 MHz, code 128", "uV rms"),
    ("glitch", "impulse_nvs", "glitch impulse, worst of 127/128, 63/64, 191/192 both ways", "nV s"),
    ("glitch", "peak_lsb", "glitch peak, the same steps", "LSB"),
    ("glitch", "skew_impulse_nvs", "glitch impulse at 127/128 both ways, D7 0.5 ns early or late", "nV s"),
    ("glitch", "skew_peak_lsb", "glitch peak, the same skewed steps", "LSB"),
    ("spectrum", "sndr_db", "SNDR, full-scale sine at 1 MHz updates, 1024 samples", "dB"),
    ("spectrum", "sfdr_db", "SFDR, the same record", "dB"),
    ("spectrum", "enob_bits", "effective bits, (SNDR - 1.76 dB) / 6.02 dB", "bits"),
    ("spectrum_check", "transistor_sndr_db", "SNDR of a 64-sample record on transistors", "dB"),
    ("spectrum_check", "model_sndr_db", "SNDR of the same record on the model", "dB"),
    ("pd", "idd_ua", "VDD current in power-down, code 255, TEST low and high", "uA"),
    ("pd", "wake_us", "wake from power-down to 0.5 LSB, codes 0, 128, 255", "us"),
]


def rows(configuration):
    """Every [[spec]] row of the configuration and its includes, in order."""
    found = []
    data = tomllib.loads(Path(configuration).read_text())
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(include)
    return found + data.get("spec", [])


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def printed(folder, bench, corner, name):
    """The value a run printed as `name = value`, from its deck's or command's log."""
    for log in ("run.log", "command.log"):
        path = Path(folder) / bench / corner / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                words = line.split("=")
                if len(words) == 2 and words[0].strip() == name:
                    return float(words[1].split()[0])
    return None


def figures(folder, run):
    """The table of figures printed beside the rows, over the five corners."""
    table = [f"From {run}, the same runs as the table above; a blank is a corner where the bench",
             "does not run.", "",
             "| figure | bench | least | typical (tt) | greatest | unit | tag |",
             "|---|---|---|---|---|---|---|"]
    for bench, name, what, unit in FIGURES:
        found = {corner: printed(folder, bench, corner, name) for corner in CORNERS}
        values = [value for value in found.values() if value is not None]
        if not values:
            sys.exit(f"datasheet_table: no run of {bench} printed {name} under {folder}")
        typical = found["tt"]
        table.append(f"| {what} | `{bench}` | {number(min(values))} | "
                     f"{number(typical) if typical is not None else '-'} | {number(max(values))} | {unit} | "
                     f"{TAGS[bench]} |")
    return table


def replace(text, begin, end, lines):
    if begin not in text or end not in text:
        sys.exit(f"datasheet_table: the marker lines {begin} are missing from doc/datasheet.md")
    head, rest = text.split(begin, 1)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + rest.split(end, 1)[1]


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
                     f"{FIGURE_TAGS.get(spec['figure'], TAGS[bench])} |")
    datasheet = Path("doc/datasheet.md")
    text = replace(datasheet.read_text(), BEGIN, END, table)
    text = replace(text, FIGURES_BEGIN, FIGURES_END, figures(Path(values_csv).parent, run))
    datasheet.write_text(text)


if __name__ == "__main__":
    main()
