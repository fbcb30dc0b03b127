# testmode comparison: the worst code last and negative, the log read as the bench reads it
# Readings come through the bench's own log parser, from lines as ngspice prints
# them; code 2 reads 0.45 LSB low, the others 0.05 LSB high, so err_lsb is 0.45.
# expect: CHECK PASS err_lsb
import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("testmode", Path(__file__).parents[2] / "benches/testmode.py")
testmode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode)

VDD, LSB = 1.62, 1.2 / 256
ramp_log, static_log = [], []
for k, off in enumerate([0.05, 0.05, -0.45]):
    static_log.append(f"s{k} = {0.2 + k * LSB:.10e}")
    ramp_log.append(f"t{k}                  =  {50e-6 + k * 6.4e-6:.6e}")
    ramp_log.append(f"a{k}                  =  {0.2 + (k + off) * LSB:.10e}")
    ramp_log += [f"d{k}_{bit}                =  {VDD if k >> bit & 1 else 0.0:.6e}" for bit in range(8)]
ramp = testmode.readings("\n".join(ramp_log))
static = testmode.readings("\n".join(static_log))
worst, lines = testmode.deviation(ramp, static, range(3), VDD, LSB, 80e-6)
print("\n".join(lines))
print(f"CHECK {'PASS' if abs(worst - 0.45) < 1e-6 else 'FAIL'} err_lsb = {worst}, expected 0.45")
print("CASE DONE")
