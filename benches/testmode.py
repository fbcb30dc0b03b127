# Test-mode run of the whole DAC on transistors, with the code-ramp sequencer's
# RTL acting through d_cosim (Icarus). ATEST is read at each STROBE for code 0
# (after its eight holds) and codes 1 to 8 at the least hold, and compared with
# the same code's static ATEST from an operating point. Prints err_lsb, the
# largest difference in LSB; fails if a STROBE comes with the wrong code on the
# D pins, or if a tenth STROBE comes within the run.
# A command bench: it writes its decks round $SIGNOFF_HEADER and $SIGNOFF_NETLIST
# in $SIGNOFF_DIR and exits non-zero when a simulation or a reading fails.

import os
import re
import subprocess
import sys
from pathlib import Path

# Code 0 and codes 1 to 8 in CI; the bench testmode_ramp (`make testmode-ramp`) gives
# 255 as the last code and reads every code.
LAST = int(sys.argv[1]) if len(sys.argv) > 1 and __name__ == "__main__" else 8
CODES = range(LAST + 1)
STOP_US = 53.3 + 6.4 * LAST + 3   # code 0's STROBE near 53.25 us, then one a hold of 6.4 us
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|could not find", re.I)


EXPECTED = re.compile(r"measure\s+extra\b")


def fail(message):
    print(f"testmode: {message}", file=sys.stderr)
    sys.exit(1)


def spice(folder, name, lines):
    """Writes and runs one deck; returns its name = value readings."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # the one measure that must fail: a STROBE after the last code read
    bad = [line for line in log.splitlines() if ERROR.search(line) and not EXPECTED.search(line)]
    if done.returncode != 0 or bad:
        fail(f"{name}: ngspice failed ({done.returncode}): {bad[:2]}")
    return readings(log)


def readings(log):
    """The name = number lines of a log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def deviation(ramp, static, codes, vdd, lsb, stop_s):
    """Largest |ATEST at STROBE - static ATEST| in LSB over the codes, and a line a code.
    Raises ValueError for a missing reading, a STROBE with the wrong code on the D pins,
    or a STROBE more than the codes read within the run."""
    worst = 0.0
    lines = []
    for k in codes:
        for name in [f"t{k}", f"a{k}"] + [f"d{k}_{bit}" for bit in range(8)]:
            if name not in ramp:
                raise ValueError(f"no reading {name}: STROBE {k + 1} or its code is missing")
        if f"s{k}" not in static:
            raise ValueError(f"no static reading s{k}")
        code = sum(1 << bit for bit in range(8) if ramp[f"d{k}_{bit}"] > vdd / 2)
        if code != k:
            raise ValueError(f"STROBE {k + 1} came with code {code} on the D pins, not {k}")
        error = (ramp[f"a{k}"] - static[f"s{k}"]) / lsb
        lines.append(f"code {k}: STROBE at {ramp[f't{k}'] * 1e6:.3f} us, ATEST {ramp[f'a{k}']:.6f} V, "
                     f"static {static[f's{k}']:.6f} V, {error:+.4f} LSB")
        worst = max(worst, abs(error))
    if "extra" in ramp and ramp["extra"] < stop_s:
        raise ValueError(f"a STROBE more at {ramp['extra'] * 1e6:.3f} us: the ramp ran ahead of its holds")
    return worst, lines


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb = (float(os.environ["SIGNOFF_VREFH"]) - float(os.environ["SIGNOFF_VREFL"])) / 256
    common = [f'.include "{header}"', f'.include "{netlist}"',
              f'.include "{root}/spice/gulch_string.spice"', f'.include "{root}/benches/dac_fixture.inc"']

    # SEQUENCER FROM SOURCE
    vvp = folder / "gs_sequencer.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "testmode_tester", "-o", str(vvp),
                           str(root / "benches/testmode_tester.sv"), str(root / "rtl/gs_sequencer.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        fail(f"iverilog failed: {done.stderr.strip()[:300]}")

    # RAMP: ATEST and the D pins at each STROBE's rising edge
    measures = []
    for k in CODES:
        measures.append(f"meas tran t{k} when v(strobe)={vdd / 2} rise={k + 1}")
        measures.append(f"meas tran a{k} find v(atest) at=t{k}")
        measures += [f"meas tran d{k}_{bit} find v(d{bit}) at=t{k}" for bit in range(8)]
    ramp = spice(folder, "ramp", [
        "gulch-string: test-mode ramp through the sequencer's RTL", *common,
        f'.include "{root}/benches/pin_driver.inc"',
        f'.model seq d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f'.include "{root}/benches/testmode_ramp.inc"',
        ".option method=gear klu",
        ".control", "save v(atest) v(strobe) " + " ".join(f"v(d{bit})" for bit in range(8)),
        f"tran 10n {STOP_US}u 0 100n", *measures,
        # one STROBE more than the codes read means the ramp ran ahead of its holds
        f"meas tran extra when v(strobe)={vdd / 2} rise={len(CODES) + 1}", ".endc"])

    # STATIC: one operating point a code
    lines = ["gulch-string: static ATEST of the sampled codes", *common,
             f'.include "{root}/benches/testmode_static.inc"', ".control"]
    for k in CODES:
        lines += [f"alter vd{bit} {vdd if k >> bit & 1 else 0}" for bit in range(8)]
        lines += ["op", f"let s{k} = v(atest)", f"print s{k}"]
    static = spice(folder, "static", lines + [".endc"])

    # COMPARISON
    try:
        worst, lines = deviation(ramp, static, CODES, vdd, lsb, STOP_US * 1e-6)
    except ValueError as problem:
        fail(str(problem))
    print("\n".join(lines))
    print(f"err_lsb = {worst:.6g}")


if __name__ == "__main__":
    main()
