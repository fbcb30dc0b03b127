import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/gulch_string.toml"
WORK = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"

# RUNS
# name, bench, corner, --at, the lines appended to the deck that write its data, and the
# deck's name in the run folder: signoff's run.sp for a deck bench, the deck that the
# sweep's command writes (benches/model.tcl) for the sweep, whose DNL and INL are in its
# transient's plot (the model's table is printed from a plot of its own)
RUNS = [
    ("sweep_tt", "sweep", "tt", None, ["setplot tran1", "echo $&dnl > dnl.txt", "echo $&inl > inl.txt"], "sweep"),
    ("sweep_ff_hot", "sweep", "ff_hot", None, ["setplot tran1", "echo $&dnl > dnl.txt", "echo $&inl > inl.txt"], "sweep"),
    ("settle_ss_hot", "settle", "ss_hot", None, ["wrdata out.dat v(out)"], "run"),
    ("loop_tt", "loop", "tt", "vin=1.4", ["setplot ac1", "wrdata load.dat tdb tph", "setplot ac2", "wrdata open.dat tdb tph"], "run"),
    ("loop_ff_hot", "loop", "ff_hot", "vin=1.4", ["setplot ac1", "wrdata load.dat tdb tph", "setplot ac2", "wrdata open.dat tdb tph"], "run"),
]

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.M)


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


# SIGNOFF RUN, THEN THE SAME DECK AGAIN WITH ITS DATA WRITTEN
def simulate(run, schematic):
    name, bench, corner, at, lines, deck_name = run
    out = WORK / "runs" / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    if at:
        command += ["--at", at]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    cells = re.search(r"^Not a sign-off\. Schematic of ([^;]*);", done.stdout, re.M)
    if not cells:
        fail(f"{name}: signoff sim names no schematic cells:\n{done.stdout}")
    tag = "schematic" if "gs_buffer" in cells[1] else "extracted buffer"

    decks = list((out / "spec" / bench).glob(f"*/{deck_name}.sp"))
    if len(decks) != 1:
        fail(f"{name}: {len(decks)} run decks under {out / 'spec' / bench}, not one")
    folder = decks[0].parent
    deck = decks[0].read_text()
    end = deck.rstrip().rfind("\n.end")
    if end < 0:
        fail(f"{name}: {decks[0]} has no .end")
    replay = folder / "replay.sp"
    replay.write_text(deck[:end] + "\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")

    # signoff's start-up file: HSPICE mode, one thread, ten digits
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    log = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    text = log.stdout + log.stderr
    (folder / "replay.log").write_text(text)
    if FIGURE.findall(text) != FIGURE.findall((folder / f"{deck_name}.log").read_text()):
        fail(f"{name}: the replay in {folder} prints other figures than the signoff run")
    print(f"{name}: {done.stdout.splitlines()[0]}")
    return name, (folder, tag, text)


def numbers(path):
    if not path.exists():
        fail(f"{path} was not written")
    values = [float(word) for word in path.read_text().split()]
    if not values:
        fail(f"{path} is empty")
    return values


def columns(path):
    numbers(path)
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len({len(row) for row in rows}) != 1:
        fail(f"{path} has rows of unequal length")
    return [[float(row[k]) for row in rows] for k in range(len(rows[0]))]


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def save(figure, name):
    path = PLOTS / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > 100_000:
        fail(f"{path} is {size} bytes, over 100 kB")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


# DNL AND INL
def linearity(results):
    folder, tag, _ = results["sweep_tt"]
    dnl = numbers(folder / "dnl.txt")
    inl = numbers(folder / "inl.txt")
    if len(dnl) != 255 or len(inl) != 256:
        fail(f"sweep_tt: {len(dnl)} DNL and {len(inl)} INL values, not 255 and 256")
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.step(range(1, 256), dnl, where="mid", linewidth=0.8, color="tab:blue")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_xlim(0, 255)
    axis.grid(alpha=0.3)
    axis.set_title(f"DNL against code: sweep bench, tt, {tag}", fontsize=10)
    caption(figure, "endpoint DNL, OUT into 5 pF and 50 kOhm, read at the end of each 2 us hold")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "gulch_string_dnl.png")

    figure, axis = plt.subplots(figsize=(6, 4))
    tags = set()
    for name, corner, color in (("sweep_tt", "tt", "tab:blue"), ("sweep_ff_hot", "ff_hot", "tab:red")):
        folder, tag, _ = results[name]
        tags.add(tag)
        inl = numbers(folder / "inl.txt")
        if len(inl) != 256:
            fail(f"{name}: {len(inl)} INL values, not 256")
        axis.plot(range(256), inl, linewidth=0.9, color=color, label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_xlim(0, 255)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"INL against code: sweep bench, tt and ff_hot, {' and '.join(sorted(tags))}", fontsize=10)
    caption(figure, "endpoint INL, OUT into 5 pF and 50 kOhm; ff_hot is the worst corner for INL")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "gulch_string_inl.png")


# SETTLING
def settling(results):
    folder, tag, text = results["settle_ss_hot"]
    time, out = columns(folder / "out.dat")[:2]
    steps = re.findall(r"^settle step: code (\d+) to (\d+), (\S+) ns", text, re.M)
    if len(steps) < 2 or steps[0][:2] != ("0", "255") or steps[1][:2] != ("255", "0"):
        fail(f"settle_ss_hot: the replay printed no steps 0 to 255 and back: {steps[:2]}")
    figure, axis = plt.subplots(figsize=(6, 4))
    shown = [(t * 1e6, v) for t, v in zip(time, out) if 1.5e-6 <= t <= 7e-6]
    axis.plot([t for t, _ in shown], [v for _, v in shown], linewidth=1, color="tab:blue")
    for edge, (_, _, ns) in zip((2.0, 4.5), steps):
        settled = edge + float(ns) / 1000
        axis.axvline(settled, color="tab:red", linewidth=0.8, linestyle="--")
        axis.annotate(f"{float(ns):.0f} ns", (settled, 0.8), xytext=(4, 0), textcoords="offset points", fontsize=8, color="tab:red")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_xlim(1.5, 7)
    axis.grid(alpha=0.3)
    axis.set_title(f"Code 0 to 255 and back: settle bench, ss_hot, {tag}", fontsize=10)
    caption(figure, "D edges at 2 and 4.5 us; dashed: OUT last leaves 0.5 LSB of its final value")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "gulch_string_settling.png")


# LOOP GAIN AND PHASE
def loop(results):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    tags = set()
    for name, corner, color in (("loop_tt", "tt", "tab:blue"), ("loop_ff_hot", "ff_hot", "tab:red")):
        folder, tag, text = results[name]
        tags.add(tag)
        loads = re.findall(r"^loop with RLOAD (\S+): pm (\S+) deg", text, re.M)
        if [load for load, _ in loads] != ["50k", "1e15"]:
            fail(f"{name}: the replay did not read the loop with 50 kOhm and then open: {loads}")
        frequency, magnitude, _, angle = columns(folder / "open.dat")[:4]
        margin = float(loads[1][1])
        gain.semilogx(frequency, magnitude, color=color, linewidth=1, label=f"{corner}, PM {margin:.1f} deg")
        phase.semilogx(frequency, angle, color=color, linewidth=1)
    gain.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_yticks([-360, -270, -180, -90, 0])
    gain.legend(fontsize=8)
    for axis in (gain, phase):
        axis.grid(alpha=0.3)
    gain.set_title(f"Loop gain, 1.4 V in, 5 pF: loop bench, tt and ff_hot, {' and '.join(sorted(tags))}", fontsize=10)
    caption(figure, "T = -v(out)/v(inn), loop opened between OUT and INN, OUT into 5 pF alone")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "gulch_string_loop.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true", help="the buffer's schematic in place of its extracted layout")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = dict(pool.map(lambda run: simulate(run, arguments.schematic), RUNS))
    linearity(results)
    settling(results)
    loop(results)


if __name__ == "__main__":
    main()
