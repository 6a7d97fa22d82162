// Lilbeat sequencer always-on cells
`timescale 1ns / 1ps

// Kit cells by hand: these stay on DVDD in power-down, so each one is chosen for its leakage
// and synthesis must not restructure them.
module lb_seq_aon (
    input  wire en,
    input  wire rst_n,
    input  wire clk,
    input  wire busy,
    input  wire rail,
    output wire sleep,
    output wire domain_rst_n,
    output wire domain_clk
);

    wire rail_low;

    // header off once EN is low and the sequencer has drained to OFF
    sg13g2_nor2_1 gate (.A(en), .B(busy), .Y(sleep));

    // hold the domain in reset until its rail is up
    sg13g2_inv_1 sense (.A(rail), .Y(rail_low));
    sg13g2_nor2b_1 hold (.A(rail_low), .B_N(rst_n), .Y(domain_rst_n));

    // Stop the clock into the domain while the header is off. EN is already low there and the
    // reset is held low, so no input of the unpowered domain moves.
    sg13g2_nor2b_1 clock_gate (.A(sleep), .B_N(clk), .Y(domain_clk));

endmodule
