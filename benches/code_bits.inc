* Bench stimulus for a DC sweep of the code: the deck sweeps the node CODE in
* whole codes, and bit k of the nearest code drives pin Dk through 1 kOhm, as a
* tester's pin driver.
.func bitof(x, weight) {floor(x / weight) - 2 * floor(x / (2 * weight))}

.subckt code_bits CODE D0 D1 D2 D3 D4 D5 D6 D7 VSS
BB0 B0 VSS V = {vdd} * bitof(v(CODE) + 0.5, 1)
BB1 B1 VSS V = {vdd} * bitof(v(CODE) + 0.5, 2)
BB2 B2 VSS V = {vdd} * bitof(v(CODE) + 0.5, 4)
BB3 B3 VSS V = {vdd} * bitof(v(CODE) + 0.5, 8)
BB4 B4 VSS V = {vdd} * bitof(v(CODE) + 0.5, 16)
BB5 B5 VSS V = {vdd} * bitof(v(CODE) + 0.5, 32)
BB6 B6 VSS V = {vdd} * bitof(v(CODE) + 0.5, 64)
BB7 B7 VSS V = {vdd} * bitof(v(CODE) + 0.5, 128)
RB0 B0 D0 1k
RB1 B1 D1 1k
RB2 B2 D2 1k
RB3 B3 D3 1k
RB4 B4 D4 1k
RB5 B5 D5 1k
RB6 B6 D6 1k
RB7 B7 D7 1k
.ends code_bits
