# testmode comparison: a STROBE that comes with the next code on the D pins
# Code 1's STROBE finds D = 2, as when STROBE comes after D has moved on: no figure.
# expect: STROBE 2 came with code 2 on the D pins, not 1
# reject: err_lsb =
import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("testmode", Path(__file__).parents[2] / "benches/testmode.py")
testmode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode)

VDD, LSB = 1.8, 1.2 / 256
ramp, static = {}, {}
for k in range(3):
    seen = 2 if k == 1 else k
    static[f"s{k}"] = 0.2 + k * LSB
    ramp.update({f"t{k}": 50e-6 + k * 6.4e-6, f"a{k}": 0.2 + k * LSB})
    ramp.update({f"d{k}_{bit}": VDD if seen >> bit & 1 else 0.0 for bit in range(8)})
try:
    worst, lines = testmode.deviation(ramp, static, range(3), VDD, LSB, 80e-6)
    print(f"err_lsb = {worst}")
except ValueError as problem:
    print(problem)
print("CASE DONE")
