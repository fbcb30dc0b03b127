# testmode comparison: a static level that was never printed, and a garbled log line
# The static log's line for code 1 is cut ("s1 = 2.04e-01 V?") and is not read, so
# the comparison stops for want of it: no figure.
# expect: no static reading s1
# reject: err_lsb =
import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("testmode", Path(__file__).parents[2] / "benches/testmode.py")
testmode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode)

VDD, LSB = 1.8, 1.2 / 256
ramp = {}
for k in range(3):
    ramp.update({f"t{k}": 50e-6 + k * 6.4e-6, f"a{k}": 0.2 + k * LSB})
    ramp.update({f"d{k}_{bit}": VDD if k >> bit & 1 else 0.0 for bit in range(8)})
static = testmode.readings("s0 = 2.0e-01\ns1 = 2.04e-01 V?\ns2 = 2.09375e-01")
try:
    worst, lines = testmode.deviation(ramp, static, range(3), VDD, LSB, 80e-6)
    print(f"err_lsb = {worst}")
except ValueError as problem:
    print(problem)
print("CASE DONE")
