# testmode comparison: a STROBE more than the codes read, inside the run
# Every code agrees, but a fourth STROBE comes at 70 us in a run to 80 us, as when
# the ramp runs ahead of its holds: no figure.
# expect: a STROBE more at 70.000 us
# reject: err_lsb =
import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("testmode", Path(__file__).parents[2] / "benches/testmode.py")
testmode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode)

VDD, LSB = 1.8, 1.2 / 256
ramp, static = {"extra": 70e-6}, {}
for k in range(3):
    static[f"s{k}"] = 0.2 + k * LSB
    ramp.update({f"t{k}": 50e-6 + k * 6.4e-6, f"a{k}": 0.2 + k * LSB})
    ramp.update({f"d{k}_{bit}": VDD if k >> bit & 1 else 0.0 for bit in range(8)})
try:
    worst, lines = testmode.deviation(ramp, static, range(3), VDD, LSB, 80e-6)
    print(f"err_lsb = {worst}")
except ValueError as problem:
    print(problem)
print("CASE DONE")
