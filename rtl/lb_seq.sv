// Lilbeat wake-up sequencer
`timescale 1ns / 1ps

module lb_seq #(
    parameter int BIAS_CYCLES   = 12,
    parameter int SETTLE_CYCLES = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic rel,
    output logic valid
);

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        BIAS   = 3'd1,
        SETTLE = 3'd2,
        ON     = 3'd3,
        DRAIN  = 3'd4
    } state_t;

    localparam int COUNT_BITS = 4;

    logic [1:0]            en_sync;
    logic                  en_s;
    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;

    // synchronise EN
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) en_sync <= 2'b00;
        else        en_sync <= {en_sync[0], en};
    end
    assign en_s = en_sync[1];

    // next state
    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            OFF: begin
                count_next = '0;
                if (en_s) state_next = BIAS;
            end
            BIAS: begin
                if (!en_s) begin
                    state_next = DRAIN;
                end else if (count == COUNT_BITS'(BIAS_CYCLES - 1)) begin
                    state_next = SETTLE;
                    count_next = '0;
                end else begin
                    count_next = count + 1'b1;
                end
            end
            SETTLE: begin
                if (!en_s) begin
                    state_next = DRAIN;
                end else if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                    state_next = ON;
                    count_next = '0;
                end else begin
                    count_next = count + 1'b1;
                end
            end
            ON: begin
                if (!en_s) state_next = DRAIN;
            end
            DRAIN: begin
                // bias stays up one cycle after release drops
                state_next = OFF;
                count_next = '0;
            end
            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase
    end

    // state and registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= OFF;
            count   <= '0;
            bias_en <= 1'b0;
            rel     <= 1'b0;
            valid   <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            bias_en <= (state_next != OFF);
            rel     <= (state_next == SETTLE) || (state_next == ON);
            valid   <= (state_next == ON);
        end
    end

endmodule
