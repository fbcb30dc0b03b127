# testmode comparison: three codes with known deviations, worst in the middle
# Code k sits at 0.2 + k LSB statically; at its STROBE code 0 reads 0.1 LSB low,
# code 1 0.3 LSB high and code 2 0.2 LSB low, so err_lsb is 0.3 whichever sign.
# expect: CHECK PASS err_lsb
import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("testmode", Path(__file__).parents[2] / "benches/testmode.py")
testmode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode)

VDD, LSB = 1.8, 1.2 / 256
ramp, static = {}, {}
for k, off in enumerate([-0.1, 0.3, -0.2]):
    static[f"s{k}"] = 0.2 + k * LSB
    ramp.update({f"t{k}": 50e-6 + k * 6.4e-6, f"a{k}": 0.2 + (k + off) * LSB})
    ramp.update({f"d{k}_{bit}": VDD if k >> bit & 1 else 0.0 for bit in range(8)})
worst, lines = testmode.deviation(ramp, static, range(3), VDD, LSB, 80e-6)
print("\n".join(lines))
print(f"CHECK {'PASS' if abs(worst - 0.3) < 1e-9 else 'FAIL'} err_lsb = {worst}, expected 0.3")
print("CASE DONE")
