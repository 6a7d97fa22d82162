// Lilbeat sequencer behind its header
`timescale 1ns / 1ps

// The switched domain as the always-on cells see it. The header's rail reaches the sense
// threshold RAIL_RISE_NS after the header turns on (about 6 ns at tt and 4 ns at ff in ngspice,
// so 50 ns is a bound), and falls below it about 0.8 us after the header turns off (0.98 MOhm
// with about 1.2 pF). While the header is off the domain's registers are lost and its outputs
// read low, because the discharge resistor holds the rail at VSS.
module lb_seq_gated #(
    parameter real RAIL_RISE_NS = 50.0,
    parameter real RAIL_FALL_NS = 800.0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic rel,
    output logic valid
);

    wire         sleep;
    wire         domain_rst_n;
    wire         domain_clk;
    logic        powered = 1'b0;
    logic        rail = 1'b0;
    logic        domain_reset;
    logic        domain_bias_en, domain_rel, domain_valid;
    int unsigned changes = 0;
    int unsigned power_ups = 0;

    lb_seq_aon aon (
        .en          (en),
        .rst_n       (rst_n),
        .clk         (clk),
        .busy        (bias_en),
        .rail        (rail),
        .sleep       (sleep),
        .domain_rst_n(domain_rst_n),
        .domain_clk  (domain_clk)
    );

    lb_seq sequencer (
        .clk    (domain_clk),
        .rst_n  (domain_reset),
        .en     (en),
        .bias_en(domain_bias_en),
        .rel    (domain_rel),
        .valid  (domain_valid)
    );

    // An unpowered domain has no defined reset level. When the header turns on, the reset input
    // goes from X to the always-on cells' low, which resets every register as the rail rises.
    assign domain_reset = powered ? domain_rst_n : 1'bx;

    // outputs low while the header is off
    assign bias_en = domain_bias_en & powered;
    assign rel     = domain_rel & powered;
    assign valid   = domain_valid & powered;

    // header: an unknown gate counts as off
    always @(sleep) begin
        changes++;
        fork
            switch_header(sleep === 1'b0, changes);
        join_none
    end

    task automatic switch_header(input logic on, input int unsigned change);
        if (on) begin
            #1;
            if (change != changes) return;
            powered = 1'b1;
            power_ups++;
            #(RAIL_RISE_NS);
            if (change == changes) rail = 1'b1;
        end else begin
            powered = 1'b0;
            lose_state();
            #(RAIL_FALL_NS);
            if (change == changes) rail = 1'b0;
        end
    endtask

    // registers of the domain unknown
    // Icarus can't put X into the enum state register, so it is left in ON, the state farthest
    // from OFF.
    task automatic lose_state();
        sequencer.en_sync = 'x;
        sequencer.count   = 'x;
        sequencer.state   = sequencer.state.first();
        sequencer.state   = sequencer.state.next(3);
        sequencer.bias_en = 1'bx;
        sequencer.rel     = 1'bx;
        sequencer.valid   = 1'bx;
    endtask

endmodule
