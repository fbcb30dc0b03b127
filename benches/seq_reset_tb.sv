// Reset testbench of the code-ramp sequencer: no output is unknown once RST_N has been low.
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 100.0;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'bx;
    logic       TEST  = 1'bx;
    logic [3:0] HOLD  = 4'bx;
    logic [7:0] D_IN  = 8'bx;
    wire  [7:0] D;
    wire        STROBE;
    wire        DONE;

    gs_sequencer dut (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .HOLD(HOLD), .D_IN(D_IN),
        .D(D), .STROBE(STROBE), .DONE(DONE)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // SAMPLES
    // Each output port counts once a sample when any of its bits is X or Z. Samples start
    // 1 ns after RST_N first falls and come 1 ns after each clock edge.
    bit sampling      = 0;
    int samples       = 0;
    int unknown       = 0;
    int wrong         = 0;               // reset values other than 0
    int strobes       = 0;
    int dones         = 0;

    task automatic sample();
        samples++;
        if ($isunknown(D))      unknown++;
        if ($isunknown(STROBE)) unknown++;
        if ($isunknown(DONE))   unknown++;
        if (unknown > 0 && unknown <= 10)
            $display("unknown output at %.1f us: D %b, STROBE %b, DONE %b", $realtime / 1000.0, D, STROBE, DONE);
    endtask

    always @(CLK) if (sampling) begin
        #1 sample();
    end

    always @(posedge STROBE) strobes++;
    always @(posedge DONE)   dones++;

    task automatic reset_values(input string when);
        sample();
        if (D !== 8'd0 || STROBE !== 1'b0 || DONE !== 1'b0) begin
            wrong++;
            $display("FAIL at %.1f us: %s: D %b, STROBE %b, DONE %b", $realtime / 1000.0, when, D, STROBE, DONE);
        end
    endtask

    initial begin
        // RESET WITH UNKNOWN INPUTS
        #20 RST_N = 1'b0;
        #1  sampling = 1;
        reset_values("during the first reset");
        repeat (10) @(posedge CLK);
        reset_values("at the end of the first reset");

        // RELEASE, PASS-THROUGH WITH HOLD STILL UNKNOWN
        #30 RST_N = 1'b1;
        TEST = 1'b0;
        D_IN = 8'h3C;
        repeat (20) @(posedge CLK);

        // RAMP AT HOLD 0 PAST THE FIRST STROBES
        HOLD = 4'd0;
        #30 TEST = 1'b1;
        repeat (8 * 64 + 3 * 64 + 10) @(posedge CLK);

        // RESET MID-CYCLE, MID-RAMP, WITH THE INPUTS UNKNOWN
        #20 RST_N = 1'b0;
        TEST = 1'bx;
        HOLD = 4'bx;
        D_IN = 8'bx;
        #1 reset_values("1 ns into the second reset");
        repeat (5) @(posedge CLK);

        // RELEASE WITH TEST HIGH: THE RAMP RESTARTS
        #30 HOLD = 4'd0;
        TEST = 1'b1;
        D_IN = 8'h00;
        RST_N = 1'b1;
        repeat (8 * 64 + 2 * 64 + 10) @(posedge CLK);

        // TEST LOW AGAIN
        #30 TEST = 1'b0;
        repeat (10) @(posedge CLK);

        sampling = 0;
        $display("seq_reset_tb end: %0d samples, %0d unknown, %0d reset values wrong, %0d STROBEs",
                 samples, unknown, wrong, strobes);
        $finish;
    end

endmodule
