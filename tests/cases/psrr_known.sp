psrr measure: a known supply path and output resistance
* VDD reaches OUT through a coupling capacitor and a 1 uS transconductance into
* 1 kOhm, so OUT carries 1e-3 of VDD: 60.00 dB at 10 Hz. 1.5915 nF on OUT puts a
* pole at 100 kHz: 60.04 dB at 10 kHz and 80.04 dB at 1 MHz. The current probe sees
* 1 kOhm at 10 Hz. OUT rests at 0.8 V, code 128's level.
VDD VDD 0 DC 1.8 AC 0
VREFH VREFH 0 1.4
VREFL VREFL 0 0.2
CCOUPLE VDD X 1
RX X 0 1
GSUPPLY 0 OUT X 0 1u
VLEVEL LEVEL 0 0.8
ROUT LEVEL OUT 1k
COUT OUT 0 1.5915n
IPROBE 0 OUT DC 0 AC 0

.control
op
set op_plot = $curplot
set code = 128
alter @vdd[acmag] = 1
ac dec 10 10 1meg
set supply_plot = $curplot
alter @vdd[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 10 1meg
set current_plot = $curplot
.endc
.include "../../benches/psrr_measure.inc"
.control
let tol = 0.01
let want = 60.0
set name = psrr_dc_db
.endc
.include "check.inc"
.control
let tol = 0.01
let want = 60.043
set name = psrr_10k_db
.endc
.include "check.inc"
.control
let tol = 0.01
let want = 80.043
set name = psrr_1m_db
.endc
.include "check.inc"
.control
let tol = 1
let want = 1000
set name = rout_ohm
.endc
.include "check.inc"
.control
echo "CASE DONE"
.endc
.end
