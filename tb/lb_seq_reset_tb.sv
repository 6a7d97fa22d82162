// Lilbeat sequencer reset test
`timescale 1ns / 1ps

module lb_seq_reset_tb;

    localparam real HALF_PERIOD_NS = 1.0e9 / 32768.0 / 2.0;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic bias_en, rel, valid;
    logic [2:0] unknown = 3'b000;
    int   unknown_outputs;
    logic gated_rst_n = 1'b1;
    logic gated_en = 1'b0;
    logic gated_bias_en, gated_rel, gated_valid;
    logic [2:0] gated_unknown = 3'b000;
    int   reset_early = 0;

    lb_seq dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .bias_en(bias_en),
        .rel    (rel),
        .valid  (valid)
    );

    // the same sequencer behind its header, EN low and RST_N high from the start
    lb_seq_gated gated (
        .clk    (clk),
        .rst_n  (gated_rst_n),
        .en     (gated_en),
        .bias_en(gated_bias_en),
        .rel    (gated_rel),
        .valid  (gated_valid)
    );

    // run the bench clock for a number of whole cycles
    task automatic clock_cycles(input int cycles);
        repeat (cycles) begin
            #(HALF_PERIOD_NS) clk = 1'b1;
            #(HALF_PERIOD_NS) clk = 1'b0;
        end
    endtask

    // mark each output of the gated sequencer that is X or Z
    task automatic sample_gated(input string when);
        logic [2:0] outputs;

        outputs = {gated_bias_en, gated_rel, gated_valid};
        for (int i = 0; i < 3; i++)
            if ($isunknown(outputs[i])) gated_unknown[i] = 1'b1;
        $display("%s: header %s, rail %b, domain reset %b, bias_en rel valid %b%b%b", when,
                 gated.powered ? "on" : "off", gated.rail, gated.domain_reset,
                 gated_bias_en, gated_rel, gated_valid);
    endtask

    // reset must hold while the rail rises
    task automatic expect_reset_held(input string when);
        sample_gated(when);
        if (gated.domain_reset !== 1'b0) begin
            reset_early++;
            $display("  reset released before the rail was up");
        end
    endtask

    // power up the gated sequencer from a lost state, with RST_N high or low
    task automatic power_up(input logic reset_pin, input string what);
        $display("power-up from a lost state, %s", what);
        gated_rst_n = reset_pin;
        #(HALF_PERIOD_NS / 2.0);
        gated_en = 1'b1;
        #2;
        expect_reset_held($sformatf("%s, header just on", what));
        #(gated.RAIL_RISE_NS / 2.0);
        expect_reset_held($sformatf("%s, rail rising", what));
        #(gated.RAIL_RISE_NS);
        sample_gated($sformatf("%s, rail up", what));
        clock_cycles(4);
        sample_gated($sformatf("%s, 4 cycles later", what));
        gated_rst_n = 1'b1;
        clock_cycles(30);
        sample_gated($sformatf("%s, 30 cycles after RST_N high", what));

        // drain to OFF, so the header turns off again
        gated_en = 1'b0;
        clock_cycles(6);
        sample_gated($sformatf("%s, drained", what));
        if (gated.powered !== 1'b0) begin
            reset_early++;
            $display("  header still on after the drain");
        end
    endtask

    // mark each output that is X or Z
    task automatic sample(input string when);
        logic [2:0] outputs;

        outputs = {bias_en, rel, valid};
        for (int i = 0; i < 3; i++)
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
        $display("%s: bias_en rel valid %b%b%b", when, bias_en, rel, valid);
    endtask

    initial begin
        // Icarus starts every variable at X. A register that starts known would leave its reset
        // untested, so the test stops there.
        #1;
        $display("at start: state %b, count %b, en_sync %b, bias_en rel valid %b%b%b",
                 dut.state, dut.count, dut.en_sync, bias_en, rel, valid);
        if (!$isunknown(dut.state) || !$isunknown(dut.count) || !$isunknown(dut.en_sync)
                || !$isunknown(bias_en) || !$isunknown(rel) || !$isunknown(valid))
            $fatal(1, "a register starts known, so reset is not exercised on it");

        // assert reset with no clock edge and EN unknown
        #(HALF_PERIOD_NS / 2.0);
        rst_n = 1'b0;
        #1;
        sample("in reset, before any clock edge");

        // clock a few cycles in reset
        clock_cycles(3);
        sample("in reset, after 3 clock cycles");

        // release with EN low and run on
        en = 1'b0;
        rst_n = 1'b1;
        clock_cycles(4);
        sample("4 cycles after release");

        // the gated sequencer has been off since the start, its registers lost
        if (gated.powered !== 1'b0 || !$isunknown(gated.sequencer.count))
            $fatal(1, "the gated sequencer starts powered or with known registers");
        power_up(1'b1, "RST_N high");
        power_up(1'b0, "RST_N low");

        // count unknown outputs of both, and resets released too early
        unknown_outputs = $countones(unknown) + $countones(gated_unknown) + reset_early;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
