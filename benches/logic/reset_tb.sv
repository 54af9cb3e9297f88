// Counter reset testbench

`timescale 1ns / 1ps

module reset_tb;

    localparam real REF_PERIOD = 25.0;
    localparam real DIV_PERIOD = 6.71;
    localparam int  OUTPUT_BITS = 18;

    // Unit that is reset with its clocks idle, then run
    logic        idle_ref = 1'b0;
    logic        idle_div = 1'b0;
    logic        idle_rst_n;
    logic        idle_start = 1'b0;
    logic [15:0] idle_count;
    logic        idle_done;
    logic        idle_overflow;
    bit          idle_clocks = 1'b0;

    // Unit whose clocks run from power-up, before its first reset
    logic        busy_ref = 1'b0;
    logic        busy_div = 1'b0;
    logic        busy_rst_n = 1'b1;
    logic        busy_start = 1'b0;
    logic [15:0] busy_count;
    logic        busy_done;
    logic        busy_overflow;

    int unknown_outputs = 0;
    int wrong_outputs = 0;
    int checked = 0;

    vco_counter idle_unit (
        .clk_ref(idle_ref),
        .rst_n(idle_rst_n),
        .start(idle_start),
        .win(4'd3),
        .div(idle_div),
        .count(idle_count),
        .done(idle_done),
        .overflow(idle_overflow)
    );

    vco_counter busy_unit (
        .clk_ref(busy_ref),
        .rst_n(busy_rst_n),
        .start(busy_start),
        .win(4'd2),
        .div(busy_div),
        .count(busy_count),
        .done(busy_done),
        .overflow(busy_overflow)
    );

    // Clocks
    always begin
        wait (idle_clocks);
        #(REF_PERIOD / 2.0) idle_ref = ~idle_ref;
    end

    always begin
        wait (idle_clocks);
        #(DIV_PERIOD / 2.0) idle_div = ~idle_div;
    end

    always #(REF_PERIOD / 2.0) busy_ref = ~busy_ref;

    initial begin
        #3.7;
        forever #(DIV_PERIOD / 2.0) busy_div = ~busy_div;
    end

    // Check every output bit for X or Z, and for its reset value
    task automatic sample(input string name, input logic [15:0] count, input logic done, input logic overflow);
        logic [OUTPUT_BITS-1:0] bits;
        int unknown;
        int wrong;
        bits = {count, done, overflow};
        unknown = 0;
        wrong = 0;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (bits[index] === 1'bx || bits[index] === 1'bz) unknown++;
            else if (bits[index] !== 1'b0) wrong++;
        end
        unknown_outputs += unknown;
        wrong_outputs += wrong;
        checked += OUTPUT_BITS;
        $display("%s %s: count %b done %b overflow %b, %0d unknown and %0d wrong of %0d bits",
                 unknown == 0 && wrong == 0 ? "PASS" : "FAIL", name, count, done, overflow,
                 unknown, wrong, OUTPUT_BITS);
    endtask

    task automatic sample_idle(input string name);
        sample(name, idle_count, idle_done, idle_overflow);
    endtask

    task automatic sample_busy(input string name);
        sample(name, busy_count, busy_done, busy_overflow);
    endtask

    initial begin
        // Reset with both clocks idle
        $display("case idle_clocks");
        #10;
        idle_rst_n = 1'b0;
        #20;
        sample_idle("idle_asserted");
        #20;
        idle_rst_n = 1'b1;
        #30;
        sample_idle("idle_released");
        #200;
        sample_idle("idle_held");

        // Reset with the clocks running from power-up
        $display("case busy_clocks");
        #3.1;
        busy_rst_n = 1'b0;
        #0.5;
        sample_busy("busy_asserted");
        #(1.3 * REF_PERIOD);
        sample_busy("busy_asserted_late");
        busy_rst_n = 1'b1;
        repeat (3) @(negedge busy_ref);
        sample_busy("busy_released");
        repeat (20) @(negedge busy_ref);
        sample_busy("busy_settled");

        // Count one window on the first unit, then reset it with the clocks running
        $display("case running_clocks");
        idle_clocks = 1'b1;
        repeat (4) @(posedge idle_ref);
        sample_idle("running_before_start");
        #7.3;
        idle_start = 1'b1;
        #(REF_PERIOD);
        idle_start = 1'b0;
        repeat (30) @(posedge idle_ref);
        $display("note: window counted %0d with DONE %b before the reset", idle_count, idle_done);
        #11.9;
        idle_rst_n = 1'b0;
        #0.5;
        sample_idle("running_asserted");
        #(2.4 * REF_PERIOD);
        sample_idle("running_asserted_late");
        idle_rst_n = 1'b1;
        repeat (3) @(negedge idle_ref);
        sample_idle("running_released");
        repeat (20) @(negedge idle_ref);
        sample_idle("running_settled");

        $display("reset: unknown_outputs %0d wrong_outputs %0d checked %0d", unknown_outputs, wrong_outputs, checked);
        $finish;
    end

endmodule
