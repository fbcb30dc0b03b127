// Tester for the test-mode run: the 10 MHz bench clock, the reset and TEST,
// HOLD = 0 and D_IN = 0, round the code-ramp sequencer. The clock lives here, in
// Icarus, so that its edges do not cut the analog time step; only D, STROBE
// and TEST leave through d_cosim. SPARE is an unused input, as d_cosim needs one.
`timescale 1ns / 1ps

module testmode_tester (
    input  logic       SPARE,
    output logic [7:0] D,
    output logic       STROBE,
    output logic       TEST
);

    logic CLK = 1'b0;
    logic RST_N = 1'b0;

    // 10 MHz
    always #50 CLK = ~CLK;

    // RESET 1 us, TEST HIGH FROM 2 us
    initial begin
        TEST = 1'b0;
        #1000 RST_N = 1'b1;
        #1000 TEST = 1'b1;
    end

    gs_sequencer sequencer (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .TEST   (TEST),
        .HOLD   (4'd0),
        .D_IN   (8'd0),
        .D      (D),
        .STROBE (STROBE),
        .DONE   ()
    );

endmodule
