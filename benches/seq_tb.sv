// Self-checking testbench of the code-ramp sequencer around a model of ATEST.
`timescale 1ns / 1ps

module seq_tb;

    parameter real TAU_NS = 1800.0;      // ATEST into the tester's 20 pF, ss_hot

    localparam real PERIOD = 100.0;
    localparam real LSB    = 1.2 / 256.0;
    localparam real VREFL  = 0.2;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       TEST  = 1'b0;
    logic [3:0] HOLD  = 4'd0;
    logic [7:0] D_IN  = 8'd0;
    wire  [7:0] D;
    wire        STROBE;
    wire        DONE;

    gs_sequencer dut (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .HOLD(HOLD), .D_IN(D_IN),
        .D(D), .STROBE(STROBE), .DONE(DONE)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // ATEST MODEL
    // First order towards VREFL + D LSB while TEST is high; the tester holds it at 0 V otherwise.
    real atest_level  = 0.0;
    real atest_time   = 0.0;
    real atest_target = 0.0;

    function automatic real atest_now();
        return atest_target + (atest_level - atest_target) * $exp(-($realtime - atest_time) / TAU_NS);
    endfunction

    always @(D or TEST) begin
        atest_level  = TEST ? atest_now() : 0.0;
        atest_time   = $realtime;
        atest_target = TEST ? VREFL + D * LSB : 0.0;
    end

    // FAILURES
    int failures = 0;
    int checks   = 0;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= 20) $display("FAIL at %.1f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // EDGES SINCE TEST MOVED
    int   edges_high = 0;                // clock edges with TEST high, 0 while low
    int   edges_low  = 1000;             // clock edges with TEST low, 0 while high
    logic [7:0] din_at_edge = 8'd0;

    always @(posedge CLK) begin
        din_at_edge <= D_IN;
        if (TEST) begin
            edges_high <= edges_high + 1;
            edges_low  <= 0;
        end else begin
            edges_low  <= edges_low + 1;
            edges_high <= 0;
        end
    end

    // RAMP MONITOR
    // Samples at the falling edge, half a clock after the outputs move.
    int   hold_clocks    = 64;           // expected hold, set before TEST rises
    bit   ramp_on        = 0;
    int   strobes        = 0;
    int   strobe_age     = -1;           // clocks since STROBE rose, -1 before the first
    int   strobe_width   = 0;
    int   d_age          = 0;            // clocks D has held its value
    int   done_seen      = 0;
    logic [7:0] last_d   = 8'd0;
    logic       last_strobe = 1'b0;

    always @(negedge CLK) if (RST_N) begin
        if (D !== last_d) d_age = 0;
        else              d_age++;

        // pass-through, registered: D is D_IN at the last rising edge
        if (edges_low >= 3 || (TEST && edges_high <= 2)) begin
            check(D === din_at_edge, $sformatf("pass-through D %0d, D_IN was %0d", D, din_at_edge));
            check(STROBE === 1'b0 && DONE === 1'b0, "STROBE or DONE high in pass-through");
        end

        // ramp start, three edges after TEST rises
        if (TEST && edges_high == 3) begin
            check(D === 8'd0 && d_age == 0, $sformatf("ramp start D %0d", D));
            ramp_on    = 1;
            strobes    = 0;
            strobe_age = -1;
            done_seen  = 0;
        end

        if (ramp_on && TEST && edges_high > 3) begin
            if (strobe_age >= 0) strobe_age++;

            // code steps
            if (D !== last_d) begin
                check(D === last_d + 8'd1, $sformatf("D stepped from %0d to %0d", last_d, D));
                check(strobe_age == 2, $sformatf("D moved %0d clocks after STROBE rose", strobe_age));
                check(strobes == int'(last_d) + 1, $sformatf("code %0d left with %0d STROBEs", last_d, strobes));
            end

            // strobes
            if (STROBE === 1'b1 && last_strobe !== 1'b1) begin
                strobes++;
                strobe_age   = 0;
                strobe_width = 0;
                check(D === 8'(strobes - 1) && d_age == (D == 8'd0 ? 8 : 1) * hold_clocks - 2,
                      $sformatf("STROBE %0d with D %0d held %0d clocks", strobes, D, d_age));
                if (D === 8'd0)
                    check(d_age >= 7 * hold_clocks, $sformatf("STROBE in the first seven holds of code 0 after %0d clocks", d_age));
            end
            if (STROBE === 1'b1) strobe_width++;
            if (STROBE !== 1'b1 && last_strobe === 1'b1)
                check(strobe_width == 1, $sformatf("STROBE high %0d clocks", strobe_width));

            // done
            if (strobes == 256 && strobe_age >= 2) begin
                check(DONE === 1'b1 && D === 8'd255 && STROBE === 1'b0,
                      $sformatf("after the last STROBE: DONE %b, D %0d, STROBE %b", DONE, D, STROBE));
                done_seen++;
            end else begin
                check(DONE === 1'b0, $sformatf("DONE high after %0d STROBEs", strobes));
            end
        end

        last_d      = D;
        last_strobe = STROBE;
    end

    // ATEST AT EACH STROBE
    real worst_error = 0.0;              // LSB
    int  worst_strobe = 0;

    always @(posedge STROBE) if (ramp_on && TEST) begin
        real expected, error;
        expected = VREFL + strobes * LSB;    // strobes not yet counted for this edge
        error    = (atest_now() - expected) / LSB;
        if (error < 0.0) error = -error;
        if (error > worst_error) begin
            worst_error  = error;
            worst_strobe = strobes + 1;
        end
        check(error < 0.5, $sformatf("ATEST %.5f V at STROBE %0d, code's level %.5f V", atest_now(), strobes + 1, expected));
    end

    // STIMULUS
    task automatic clocks(input int count);
        repeat (count) @(posedge CLK);
    endtask

    task automatic pass_through(input int count);
        repeat (count) begin
            @(posedge CLK);
            #20 D_IN = $urandom;
        end
    endtask

    task automatic start_ramp(input logic [3:0] hold);
        HOLD        = hold;
        hold_clocks = 64 << hold;
        D_IN        = 8'h01;                 // not 0, so the ramp start shows
        @(posedge CLK);
        #30 TEST = 1'b1;
    endtask

    task automatic stop_ramp();
        @(posedge CLK);
        #30 TEST = 1'b0;
        clocks(3);
        ramp_on = 0;
    endtask

    task automatic full_ramp(input logic [3:0] hold, input bit move_hold);
        int limit;
        start_ramp(hold);
        if (move_hold) begin
            clocks(10);
            HOLD = hold + 4'd2;              // sampled at the start, so this must not count
        end
        limit = 300 * (64 << hold);
        while (!(DONE === 1'b1) && limit > 0) begin
            @(posedge CLK);
            limit--;
        end
        check(DONE === 1'b1, $sformatf("no DONE at HOLD %0d", hold));
        clocks(200);
        check(strobes == 256, $sformatf("%0d STROBEs at HOLD %0d", strobes, hold));
        check(done_seen >= 200, $sformatf("DONE held %0d clocks at HOLD %0d", done_seen, hold));
        stop_ramp();
    endtask

    int phases = 0;

    initial begin
        #10 RST_N = 1'b0;
        clocks(3);
        #20 RST_N = 1'b1;

        pass_through(300);
        phases++;

        full_ramp(4'd0, 0);
        phases++;
        pass_through(100);

        // TEST falls in the middle of code 4's hold
        start_ramp(4'd4);
        clocks(3 + 12 * hold_clocks - hold_clocks / 2);
        check(D === 8'd4 && strobes == 4, $sformatf("before TEST falls: D %0d after %0d STROBEs", D, strobes));
        stop_ramp();
        check(strobes == 4 && DONE === 1'b0, $sformatf("TEST fell mid-ramp: %0d STROBEs, DONE %b", strobes, DONE));
        pass_through(100);
        phases++;

        full_ramp(4'd1, 1);
        phases++;
        pass_through(100);

        $display("seq_tb ATEST: worst error %.4f LSB at STROBE %0d", worst_error, worst_strobe);
        $display("seq_tb end: tau %.0f ns, %0d phases, %0d checks, %0d failed", TAU_NS, phases, checks, failures);
        $finish;
    end

endmodule
