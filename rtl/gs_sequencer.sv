// Code-ramp sequencer for the DAC's test mode.
`timescale 1ns / 1ps

module gs_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic [3:0] HOLD,
    input  logic [7:0] D_IN,
    output logic [7:0] D,
    output logic       STROBE,
    output logic       DONE
);

    // STATES
    localparam logic [1:0] PASS     = 2'd0;
    localparam logic [1:0] RAMP     = 2'd1;
    localparam logic [1:0] FINISHED = 2'd2;

    logic [1:0]  state;
    logic [1:0]  test_sync;          // TEST comes from the tester, off this clock
    logic [20:0] remaining;          // clocks left in the hold, 64 * 2^15 - 1 at most
    logic [20:0] hold_last;          // remaining's load value
    logic [2:0]  zero_holds;         // holds of code 0 already done
    logic [3:0]  hold_exponent;

    // HOLD LENGTH
    // A hold is 64 * 2^HOLD clocks, so the load value is a run of ones. HOLD is taken
    // while TEST is low and kept through the ramp, so the tester sets it before TEST.
    always_comb hold_last = (21'd64 << hold_exponent) - 21'd1;

    // TEST SYNCHRONISER
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) test_sync <= 2'b00;
        else        test_sync <= {test_sync[0], TEST};
    end

    // RAMP
    // STROBE is high through the second-last clock of each hold. The tester samples ATEST on
    // its rising edge, when D has held its code for 64 * 2^HOLD - 2 clocks, and D moves two
    // clocks later. Code 0 is held for eight holds and gets its STROBE only in the last.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state         <= PASS;
            D             <= 8'd0;
            STROBE        <= 1'b0;
            DONE          <= 1'b0;
            remaining     <= 21'd0;
            zero_holds    <= 3'd0;
            hold_exponent <= 4'd0;
        end else if (!test_sync[1]) begin
            state         <= PASS;
            D             <= D_IN;
            STROBE        <= 1'b0;
            DONE          <= 1'b0;
            remaining     <= 21'd0;
            zero_holds    <= 3'd0;
            hold_exponent <= HOLD;
        end else begin
            case (state)
                PASS: begin
                    state         <= RAMP;
                    D             <= 8'd0;
                    remaining     <= hold_last;
                    zero_holds    <= 3'd0;
                end

                RAMP: begin
                    STROBE <= (remaining == 21'd2) && (D != 8'd0 || zero_holds == 3'd7);

                    if (remaining != 21'd0) begin
                        remaining <= remaining - 21'd1;
                    end else if (D == 8'd0 && zero_holds != 3'd7) begin
                        zero_holds <= zero_holds + 3'd1;
                        remaining  <= hold_last;
                    end else if (D == 8'd255) begin
                        state <= FINISHED;
                        DONE  <= 1'b1;
                    end else begin
                        D         <= D + 8'd1;
                        remaining <= hold_last;
                    end
                end

                default: begin
                    STROBE <= 1'b0;
                    DONE   <= 1'b1;
                end
            endcase
        end
    end

endmodule
