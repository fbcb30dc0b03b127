`include "disciplines.vams"
`include "constants.vams"

module gs_dac(VREFH, VREFL, IBIAS, D0, D1, D2, D3, D4, D5, D6, D7, TEST, PD, OUT, ATEST, VDD, VSS);
inout VREFH, VREFL, IBIAS, D0, D1, D2, D3, D4, D5, D6, D7, TEST, PD, OUT, ATEST, VDD, VSS;
electrical VREFH, VREFL, IBIAS, D0, D1, D2, D3, D4, D5, D6, D7, TEST, PD, OUT, ATEST, VDD, VSS;
electrical FOLLOWER;

// FOLLOWER, from the follower bench
(* type="instance" *) parameter real offset = 0.0;                    // V, least-squares line over the codes' levels
(* type="instance" *) parameter real gain = 1.0;                      // V/V, same line
(* type="instance" *) parameter real bandwidth = 8e6 from (0:inf);    // Hz, 4 LSB step settling to 0.5 LSB
(* type="instance" *) parameter real slew_rise = 5e6 from (0:inf);    // V/s, code 0 to 255 settling to 0.5 LSB
(* type="instance" *) parameter real slew_fall = 5e6 from (0:inf);    // V/s, code 255 to 0 settling to 0.5 LSB
(* type="instance" *) parameter real rout = 1.0 from (0:inf);         // ohm, closed loop, not fitted

// STRING AND TEST PATH
(* type="instance" *) parameter real rstring = 130e3 from (0:inf);    // ohm, VREFH to VREFL, from the string bench
(* type="instance" *) parameter real rtest = 11e3 from (0:inf);       // ohm, tree path and ATEST switch at tt, not fitted
(* type="instance" *) parameter real ropen = 1e12 from (0:inf);       // ohm, ATEST in normal mode and power-down, the string in power-down
(* type="instance" *) parameter real rbias = 130e3 from (0:inf);      // ohm, IBIAS to VSS, the bias diode at 5 uA

// PER-CODE STRING AND TREE ERROR, LSB, from the string and tree bench
`include "gs_dac_parameters.vams"

// The charging current of FOLLOWER scales with this capacitance only, so the
// currents stay near microamperes for the solver.
localparam real cnode = 1e-12;

real vhalf, lsb, e_code, tap, target, error, slew_now, rthevenin, gtest, gstring;
integer code, test, pd;

analog begin
    // CODE AND MODE
    vhalf = V(VDD, VSS) / 2;
    code = 0;
    if (V(D0, VSS) > vhalf) code = code + 1;
    if (V(D1, VSS) > vhalf) code = code + 2;
    if (V(D2, VSS) > vhalf) code = code + 4;
    if (V(D3, VSS) > vhalf) code = code + 8;
    if (V(D4, VSS) > vhalf) code = code + 16;
    if (V(D5, VSS) > vhalf) code = code + 32;
    if (V(D6, VSS) > vhalf) code = code + 64;
    if (V(D7, VSS) > vhalf) code = code + 128;
    test = V(TEST, VSS) > vhalf;
    pd = V(PD, VSS) > vhalf;

    // STRING AND TREE
    `include "gs_dac_select.vams"
    lsb = V(VREFH, VREFL) / 256;
    tap = V(VREFL, VSS) + lsb * (code + e_code);
    // power-down cuts the string at both ends
    if (pd)
        gstring = 1 / ropen;
    else
        gstring = 1 / rstring;
    I(VREFH, VREFL) <+ gstring * V(VREFH, VREFL);

    // FOLLOWER, parked in test mode and power-down
    if (test || pd)
        target = 0.0;
    else
        target = offset + gain * tap;
    error = target - V(FOLLOWER, VSS);
    if (error > 0)
        slew_now = slew_rise;
    else
        slew_now = slew_fall;
    I(FOLLOWER, VSS) <+ cnode * ddt(V(FOLLOWER, VSS));
    I(FOLLOWER, VSS) <+ -cnode * slew_now * tanh(`M_TWO_PI * bandwidth * error / slew_now);
    I(OUT, VSS) <+ (V(OUT, VSS) - V(FOLLOWER, VSS)) / rout;

    // TEST PATH
    // The string's own source resistance at the tap adds to the tree and switch.
    rthevenin = rstring * code * (256 - code) / 65536.0;
    // power-down wins over TEST
    if (test && !pd)
        gtest = 1 / (rtest + rthevenin);
    else
        gtest = 1 / ropen;
    I(ATEST, VSS) <+ gtest * (V(ATEST, VSS) - tap);

    // BIAS PIN
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
end

endmodule
