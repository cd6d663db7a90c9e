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

    typedef enum logic [1:0] {SETTLE, SEARCH, DONE, IDLE} state_t;

    state_t     state;
    logic [1:0] sync;
    logic       ready;
    logic       rst_n;
    logic [2:0] count;
    logic [2:0] index;
    logic       gate;
    logic       gclk;
    logic       decide;

    // bias_ok synchroniser
    always_ff @(posedge clk or negedge en)
        if (!en)
            sync <= 2'b00;
        else
            sync <= {sync[0], bias_ok};

    // The reset is released only by the ready flop, because sync is held at
    // zero while en is low, so the gated reset cannot glitch.
    assign ready = sync[1];
    assign rst_n = en & ready;

    // clock gate
    always_latch
        if (!clk)
            gate <= state != IDLE;

    assign gclk = clk & gate;

    // sequencer and sar register
    // Every output comes straight from a flop to keep strobe, the comparator
    // clock, free of decode glitches.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state    <= SETTLE;
            count    <= '0;
            index    <= 3'd5;
            cal      <= 1'b1;
            decide   <= 1'b0;
            ss_rst   <= 1'b0;
            cal_done <= 1'b0;
            trim     <= 6'b100000;
        end else begin
            case (state)
                SETTLE: begin
                    count <= count + 3'd1;
                    if (count == 3'd5)
                        state <= SEARCH;
                end

                SEARCH: begin
                    decide <= !decide;
                    if (decide) begin
                        trim[index] <= cmp;
                        if (index == 3'd0) begin
                            state  <= DONE;
                            ss_rst <= 1'b1;
                        end else begin
                            trim[index - 3'd1] <= 1'b1;
                            index <= index - 3'd1;
                        end
                    end
                end

                DONE: begin
                    state    <= IDLE;
                    cal      <= 1'b0;
                    ss_rst   <= 1'b0;
                    cal_done <= 1'b1;
                end

                default: ;
            endcase
        end

    // The strobe rises half a clock into the decision clock, so N2 has 750 ns to settle on
    // each trial, and falls half a clock after the decision has been taken.
    always_ff @(negedge gclk or negedge rst_n)
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= decide;

endmodule
