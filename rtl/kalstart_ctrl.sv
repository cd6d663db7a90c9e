`timescale 1ns/1ps

module kalstart_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic       cal,
    output logic       strobe,
    output logic       ss_rst,
    output logic       cal_done,
    output logic [5:0] trim
);

    typedef enum logic [2:0] {SETTLE, SEARCH, DONE, RELEASE, IDLE} state_t;

    localparam logic [2:0] SETTLE_CLOCKS  = 3'd6;
    localparam logic [2:0] RELEASE_CLOCKS = 3'd2;
    // Each trial is decided in the third clock after its bit is set, because a trial within
    // two codes of the balance moves n1 by its 30 nA alone and needs more than one clock at
    // slow_cold.
    localparam logic [1:0] TRIAL_CLOCKS   = 2'd3;

    state_t     state;
    logic [1:0] sync;
    logic       ready;
    logic       rst_n;
    logic [2:0] count;
    logic [2:0] index;
    logic [1:0] phase;
    logic       decide;
    logic       gate;
    logic       gclk;

    // bias_ok synchroniser
    always_ff @(posedge clk or negedge en)
        if (!en)
            sync <= 2'b00;
        else
            sync <= {sync[0], bias_ok};

    // The sequencer's reset is released only by the ready flop, because sync is held at
    // zero while en is low, so the gated reset cannot glitch.
    assign ready = sync[1];
    assign rst_n = en & ready;

    // clock gate
    always_latch
        if (!clk)
            gate <= state != IDLE;

    assign gclk = clk & gate;

    // sequencer
    // A loss of bias_ok returns to SETTLE with the amplifier held and the soft-start at
    // the output.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state    <= SETTLE;
            count    <= '0;
            index    <= 3'd5;
            phase    <= '0;
            cal      <= 1'b1;
            ss_rst   <= 1'b1;
            cal_done <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    count <= count + 3'd1;
                    if (count == SETTLE_CLOCKS - 3'd1)
                        state <= SEARCH;
                end

                SEARCH: begin
                    if (decide) begin
                        phase <= '0;
                        if (index == 3'd0)
                            state <= DONE;
                        else
                            index <= index - 3'd1;
                    end else
                        phase <= phase + 2'd1;
                end

                // The gate driver runs from the fall of cal, and the soft-start is released
                // RELEASE_CLOCKS later, so the gate has settled at the plate hold's level, with
                // ss still on the output's tap, before the ramp starts.
                DONE: begin
                    cal   <= 1'b0;
                    count <= '0;
                    state <= RELEASE;
                end

                RELEASE: begin
                    count <= count + 3'd1;
                    if (count == RELEASE_CLOCKS - 3'd1) begin
                        ss_rst   <= 1'b0;
                        cal_done <= 1'b1;
                        state    <= IDLE;
                    end
                end

                default: ;
            endcase
        end

    assign decide = state == SEARCH && phase == TRIAL_CLOCKS - 2'd1;

    // sar register
    // Cleared with the sequencer, so a power-up with en tied high and a loss of bias_ok both
    // end in a new search; bias_ok is qualified in the bias block, so the search starts on a
    // settled bias.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n)
            trim <= 6'b100000;
        else if (decide) begin
            trim[index] <= cmp;
            if (index != 3'd0)
                trim[index - 3'd1] <= 1'b1;
        end

    // The strobe rises half a clock into the decision clock, so N2 has 1250 ns to settle on
    // each trial, and falls half a clock after the decision has been taken.
    always_ff @(negedge gclk or negedge rst_n)
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= decide;

endmodule
