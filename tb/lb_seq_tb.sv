// Lilbeat sequencer bench
`timescale 1ns / 1ps

// amplifier enables
module lb_amp_enables #(
    parameter int BIAS_CYCLES   = 12,
    parameter int SETTLE_CYCLES = 12
) (
    input logic clk,
    input logic rst_n,
    input logic bias_en,
    input logic rel,
    input logic valid,
    output int  hazards
);

    int   bias_age;
    int   release_age;
    logic rel_before;

    initial hazards = 0;

    // The model samples on the falling edge, half a cycle after the registered outputs move.
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (rel && !bias_en) begin
                hazards++;
                $display("  hazard at %0t ns: A3 awake with the bias off", $time);
            end
            if (rel_before && !bias_en) begin
                hazards++;
                $display("  hazard at %0t ns: bias cut while A3 was awake", $time);
            end
            if (rel && release_age == 0 && bias_age < BIAS_CYCLES) begin
                hazards++;
                $display("  hazard at %0t ns: A3 woken after %0d bias cycles", $time, bias_age);
            end
            if (valid && !rel) begin
                hazards++;
                $display("  hazard at %0t ns: VALID with the clamp shut", $time);
            end
            if (valid && release_age < SETTLE_CYCLES) begin
                hazards++;
                $display("  hazard at %0t ns: VALID after %0d settling cycles", $time, release_age);
            end
        end

        // count cycles of bias and of release
        bias_age    = bias_en ? bias_age + 1 : 0;
        release_age = rel ? release_age + 1 : 0;
        rel_before  = rel;
    end

    // drop the ages when reset cuts everything at once
    always @(negedge rst_n) begin
        bias_age    = 0;
        release_age = 0;
        rel_before  = 1'b0;
    end

endmodule


module lb_seq_tb;

    localparam real HALF_PERIOD_NS = 1.0e9 / 32768.0 / 2.0;
    localparam int  SYNC_CYCLES    = 3;
    localparam int  BIAS_CYCLES    = 12;
    localparam int  SETTLE_CYCLES  = 12;
    localparam int  WAKE_CYCLES    = SYNC_CYCLES + BIAS_CYCLES + SETTLE_CYCLES;
    localparam int  MIN_POWER_UPS  = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic bias_en, rel, valid;
    int   hazards;
    int   failures = 0;
    int   checks = 0;
    int   power_ups = 0;

    lb_seq_gated dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .bias_en(bias_en),
        .rel    (rel),
        .valid  (valid)
    );

    lb_amp_enables amplifier (
        .clk    (clk),
        .rst_n  (rst_n),
        .bias_en(bias_en),
        .rel    (rel),
        .valid  (valid),
        .hazards(hazards)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // each power-down loses the registers
    always @(negedge dut.powered) begin
        #1;
        checks++;
        if (!dut.powered && !$isunknown(dut.sequencer.count)) begin
            failures++;
            $display("  FAIL power-down at %0t ns: the domain's registers were kept", $time);
        end
    end

    // each power-up holds reset until the rail is up, then releases it
    always @(posedge dut.powered) begin
        power_ups++;
        #(dut.RAIL_RISE_NS / 2.0);
        checks++;
        if (dut.powered && dut.domain_reset !== 1'b0) begin
            failures++;
            $display("  FAIL power-up at %0t ns: reset released before the rail was up", $time);
        end
        #(dut.RAIL_RISE_NS);
        checks++;
        if (dut.powered && dut.domain_reset !== rst_n) begin
            failures++;
            $display("  FAIL power-up at %0t ns: reset %b with RST_N %b and the rail up", $time,
                     dut.domain_reset, rst_n);
        end
    end

    // expect the outputs some rising edges after EN rose, or after reset released with EN high
    function automatic logic [2:0] wake_outputs(input int cycles);
        if (cycles < SYNC_CYCLES)                     return 3'b000;
        if (cycles < SYNC_CYCLES + BIAS_CYCLES)       return 3'b100;
        if (cycles < WAKE_CYCLES)                     return 3'b110;
        return 3'b111;
    endfunction

    task automatic expect_outputs(input logic [2:0] expected, input string what);
        checks++;
        if ({bias_en, rel, valid} !== expected) begin
            failures++;
            $display("  FAIL %s: bias_en rel valid %b%b%b, expected %b", what,
                     bias_en, rel, valid, expected);
        end
    endtask

    // header off and the domain's outputs low
    task automatic expect_asleep(input string what);
        checks++;
        if (dut.powered !== 1'b0 || dut.sleep !== 1'b1) begin
            failures++;
            $display("  FAIL %s: header still on (sleep %b)", what, dut.sleep);
        end
    endtask

    // Each step ends half a cycle after a rising edge, where the model samples too.
    task automatic step(input logic [2:0] expected, input string what);
        @(negedge clk);
        expect_outputs(expected, what);
    endtask

    // raise EN and follow the wake-up for some cycles
    task automatic wake_for(input int cycles, input string what);
        en = 1'b1;
        for (int k = 1; k <= cycles; k++)
            step(wake_outputs(k), $sformatf("%s, cycle %0d of the wake-up", what, k));
    endtask

    // drop EN and check that REL and VALID fall before BIAS_EN
    task automatic drop_after(input int cycles, input string what);
        logic [2:0] last_wake;

        en = 1'b0;
        for (int k = 1; k <= SYNC_CYCLES - 1; k++)
            step(wake_outputs(cycles + k), $sformatf("%s, cycle %0d after EN fell", what, k));
        last_wake = wake_outputs(cycles + SYNC_CYCLES - 1);
        step(last_wake[2] ? 3'b100 : 3'b000, $sformatf("%s, drain cycle", what));
        for (int k = SYNC_CYCLES + 1; k <= SYNC_CYCLES + 4; k++) begin
            step(3'b000, $sformatf("%s, cycle %0d after EN fell", what, k));
            expect_asleep($sformatf("%s, cycle %0d after EN fell", what, k));
        end
    endtask

    // reset mid-cycle: outputs drop at once, with no clock edge
    task automatic reset_now(input string what);
        #(HALF_PERIOD_NS / 2.0);
        rst_n = 1'b0;
        #1;
        expect_outputs(3'b000, $sformatf("%s, reset asserted", what));
        step(3'b000, $sformatf("%s, first cycle in reset", what));
        step(3'b000, $sformatf("%s, second cycle in reset", what));
        rst_n = 1'b1;
    endtask

    // start from reset with EN low and idle a few cycles
    task automatic idle(input string what);
        en = 1'b0;
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        for (int k = 1; k <= 4; k++) begin
            step(3'b000, $sformatf("%s, idle cycle %0d", what, k));
            expect_asleep($sformatf("%s, idle cycle %0d", what, k));
        end
    endtask

    initial begin
        $display("lb_seq bench: 32.768 kHz clock, bias %0d and settle %0d cycles, domain behind its header",
                 BIAS_CYCLES, SETTLE_CYCLES);

        // wake up fully and stay in ON
        $display("wake-up");
        idle("wake-up");
        wake_for(WAKE_CYCLES + 8, "wake-up");

        // drop EN in each state
        $display("EN dropped during synchronisation");
        idle("EN pulse of one cycle");
        wake_for(1, "EN pulse of one cycle");
        // A pulse shorter than the synchroniser is dropped. EN falls while BIAS_EN is still low,
        // so the header turns off at once and takes the synchroniser's state with it.
        en = 1'b0;
        for (int k = 1; k <= SYNC_CYCLES + 4; k++) begin
            step(3'b000, $sformatf("EN pulse of one cycle, cycle %0d after EN fell", k));
            expect_asleep($sformatf("EN pulse of one cycle, cycle %0d after EN fell", k));
        end

        $display("EN dropped in BIAS");
        idle("BIAS, first cycle");
        wake_for(SYNC_CYCLES, "BIAS, first cycle");
        drop_after(SYNC_CYCLES, "BIAS, first cycle");
        idle("BIAS, last cycle");
        wake_for(SYNC_CYCLES + BIAS_CYCLES - 1, "BIAS, last cycle");
        drop_after(SYNC_CYCLES + BIAS_CYCLES - 1, "BIAS, last cycle");

        $display("EN dropped in SETTLE");
        idle("SETTLE, first cycle");
        wake_for(SYNC_CYCLES + BIAS_CYCLES, "SETTLE, first cycle");
        drop_after(SYNC_CYCLES + BIAS_CYCLES, "SETTLE, first cycle");
        idle("SETTLE, last cycle");
        wake_for(WAKE_CYCLES - 1, "SETTLE, last cycle");
        drop_after(WAKE_CYCLES - 1, "SETTLE, last cycle");

        $display("EN dropped in ON");
        idle("ON");
        wake_for(WAKE_CYCLES + 3, "ON");
        drop_after(WAKE_CYCLES + 3, "ON");

        // raise EN again in DRAIN, which restarts the sequence
        $display("EN raised again in DRAIN");
        idle("DRAIN");
        wake_for(WAKE_CYCLES + 3, "DRAIN");
        en = 1'b0;
        for (int k = 1; k <= SYNC_CYCLES - 1; k++)
            step(3'b111, $sformatf("DRAIN, cycle %0d after EN fell", k));
        step(3'b100, "DRAIN, drain cycle");
        wake_for(WAKE_CYCLES + 3, "DRAIN, second wake-up");

        // assert reset in each state
        $display("reset in OFF");
        idle("reset in OFF");
        reset_now("reset in OFF");
        for (int k = 1; k <= 4; k++)
            step(3'b000, $sformatf("reset in OFF, cycle %0d after release", k));

        $display("reset in BIAS");
        idle("reset in BIAS");
        wake_for(SYNC_CYCLES + 5, "reset in BIAS");
        reset_now("reset in BIAS");
        wake_for(WAKE_CYCLES + 2, "reset in BIAS, wake-up after release");

        $display("reset in SETTLE");
        idle("reset in SETTLE");
        wake_for(SYNC_CYCLES + BIAS_CYCLES + 5, "reset in SETTLE");
        reset_now("reset in SETTLE");
        wake_for(WAKE_CYCLES + 2, "reset in SETTLE, wake-up after release");

        $display("reset in ON");
        idle("reset in ON");
        wake_for(WAKE_CYCLES + 3, "reset in ON");
        reset_now("reset in ON");
        wake_for(WAKE_CYCLES + 2, "reset in ON, wake-up after release");

        $display("reset in DRAIN");
        idle("reset in DRAIN");
        wake_for(WAKE_CYCLES + 3, "reset in DRAIN");
        en = 1'b0;
        for (int k = 1; k <= SYNC_CYCLES - 1; k++)
            step(3'b111, $sformatf("reset in DRAIN, cycle %0d after EN fell", k));
        step(3'b100, "reset in DRAIN, drain cycle");
        reset_now("reset in DRAIN");
        for (int k = 1; k <= 4; k++)
            step(3'b000, $sformatf("reset in DRAIN, cycle %0d after release", k));

        // the header must have cycled on every wake from idle
        $display("%0d power-ups of the switched domain", power_ups);
        checks++;
        if (power_ups < MIN_POWER_UPS) begin
            failures++;
            $display("  FAIL only %0d power-ups, at least %0d expected", power_ups, MIN_POWER_UPS);
        end

        // add the amplifier model's hazards
        $display("%0d checks, %0d output and power mismatches, %0d amplifier hazards",
                 checks, failures, hazards);
        failures += hazards;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
