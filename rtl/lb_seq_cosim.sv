// Lilbeat sequencer wrapper for ngspice d_cosim
`timescale 1ns / 1ps

module lb_seq_cosim (
    input  logic [2:0] in_bits,
    output logic [2:0] out_bits
);

    // in_bits: {en, rst_n, clk}; out_bits: {valid, rel, bias_en}
    lb_seq_gated sequencer (
        .clk    (in_bits[0]),
        .rst_n  (in_bits[1]),
        .en     (in_bits[2]),
        .bias_en(out_bits[0]),
        .rel    (out_bits[1]),
        .valid  (out_bits[2])
    );

endmodule
