// Counter smoke testbench

`timescale 1ns / 1ps

module counter_smoke_tb;

    localparam real REF_PERIOD = 25.0;
    localparam int  TIMEOUT_CYCLES = 8;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  win = 4'd3;
    logic        div = 1'b0;
    logic [15:0] count;
    logic        done;
    logic        overflow;

    bit  div_run = 1'b0;
    real div_period = 6.53;
    int  done_rises = 0;
    int  passed = 0;
    int  failed = 0;

    vco_counter dut (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .start(start),
        .win(win),
        .div(div),
        .count(count),
        .done(done),
        .overflow(overflow)
    );

    // Clocks
    always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

    always begin
        wait (div_run);
        #(div_period / 2.0);
        if (div_run) div = ~div;
    end

    always @(posedge done) done_rises++;

    // Checking helpers
    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // XOR reduction turns any unknown or floating bit into x
    wire outputs_known = (^{count, done, overflow}) !== 1'bx;

    function automatic int expected_low(input int window_bits, input real period);
        return $rtoi((2.0 ** window_bits) * REF_PERIOD / period);
    endfunction

    task automatic reset_pulse(input real low_ns);
        rst_n = 1'b0;
        #(low_ns);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
    endtask

    // Raise START, hold it, and wait for DONE within the allowed cycles
    task automatic run_window(input real phase_ns, input real hold_ns, input int limit_cycles,
                              output bit seen, output int waited);
        int rises_before;
        @(posedge clk_ref);
        rises_before = done_rises;
        #(phase_ns);
        start = 1'b1;
        fork
            begin
                #(hold_ns);
                start = 1'b0;
            end
        join_none
        seen = 1'b0;
        waited = 0;
        while (!seen && waited < limit_cycles) begin
            @(negedge clk_ref);
            waited++;
            seen = done_rises > rises_before && done === 1'b1;
        end
        wait (start == 1'b0);
    endtask

    function automatic int window_limit(input int window_bits);
        return (1 << window_bits) + TIMEOUT_CYCLES + 8;
    endfunction

    // Window with a running DIV at a non-integer ratio
    task automatic count_case(input string name, input real period, input real phase_ns);
        bit seen;
        int waited;
        int low;
        div_period = period;
        win = 4'd3;
        low = expected_low(3, period);
        run_window(phase_ns, REF_PERIOD, window_limit(3), seen, waited);
        check(name, seen && overflow === 1'b0 && (count == low || count == low + 1),
              $sformatf("period %.3f ns, count %0d, expected %0d or %0d, done after %0d cycles",
                        period, count, low, low + 1, waited));
    endtask

    initial begin
        bit seen;
        int waited;
        int low;
        int rises_before;
        logic [15:0] held_count;
        bit clean;

        // Reset with DIV idle from power-up
        $display("case reset_idle");
        #40;
        rst_n = 1'b0;
        #10;
        check("reset_idle_asserted", outputs_known && count == 0 && done == 0 && overflow == 0,
              $sformatf("count %h done %b overflow %b during reset", count, done, overflow));
        #57.3;
        rst_n = 1'b1;
        clean = 1'b1;
        repeat (20) begin
            @(negedge clk_ref);
            clean &= outputs_known;
        end
        check("reset_idle_released", clean && count == 0 && done == 0 && overflow == 0,
              $sformatf("count %h done %b overflow %b after 20 cycles", count, done, overflow));

        // DIV absent after reset
        $display("case div_absent");
        win = 4'd3;
        run_window(7.1, REF_PERIOD, window_limit(3), seen, waited);
        check("div_absent", seen && outputs_known && count == 0 && overflow == 0,
              $sformatf("done %b after %0d cycles, count %h", seen, waited, count));

        // Normal windows at several START phases
        $display("case normal");
        div_run = 1'b1;
        repeat (10) @(posedge clk_ref);
        count_case("normal_a", 6.53, 3.3);
        count_case("normal_b", 6.53, 17.9);
        count_case("normal_fast", 4.87, 11.2);
        count_case("normal_fast_b", 4.87, 23.6);

        // Good count, DIV stopped, START without reset
        $display("case div_stopped");
        count_case("div_stopped_before", 6.53, 5.0);
        div_run = 1'b0;
        run_window(9.4, REF_PERIOD, window_limit(3), seen, waited);
        check("div_stopped", seen && count == 0 && overflow == 0,
              $sformatf("done %b after %0d cycles, count %0d", seen, waited, count));

        // DIV stopped mid-window, then START without reset
        $display("case div_stopped_mid");
        div_period = 6.53;
        div_run = 1'b1;
        repeat (10) @(posedge clk_ref);
        fork
            begin
                #(10.5 * REF_PERIOD);
                div_run = 1'b0;
            end
        join_none
        run_window(2.0, REF_PERIOD, window_limit(3), seen, waited);
        check("div_stopped_mid_window", seen && count > 0 && count < 30,
              $sformatf("done %b after %0d cycles, partial count %0d", seen, waited, count));
        run_window(14.0, REF_PERIOD, window_limit(3), seen, waited);
        check("div_stopped_mid_next", seen && count == 0 && overflow == 0,
              $sformatf("done %b after %0d cycles, count %0d", seen, waited, count));
        div_run = 1'b1;
        repeat (10) @(posedge clk_ref);
        count_case("div_restarted", 6.53, 8.8);

        // START held high for 40 reference cycles
        $display("case long_start");
        div_period = 6.53;
        low = expected_low(3, 6.53);
        rises_before = done_rises;
        run_window(12.5, 40.0 * REF_PERIOD, window_limit(3), seen, waited);
        held_count = count;
        repeat (20) @(posedge clk_ref);
        check("long_start", seen && done === 1'b1 && done_rises == rises_before + 1
                            && count == held_count && (count == low || count == low + 1),
              $sformatf("done rose %0d times, count %0d then %0d, expected %0d or %0d",
                        done_rises - rises_before, held_count, count, low, low + 1));

        // Overflow with a long window and a fast DIV
        $display("case overflow");
        div_period = 5.0;
        win = 4'd14;
        run_window(6.0, REF_PERIOD, window_limit(14), seen, waited);
        check("overflow", seen && count == 16'hffff && overflow === 1'b1,
              $sformatf("done %b, count %0d, overflow %b, %0d edges offered",
                        seen, count, overflow, expected_low(14, 5.0)));

        // Reset with DIV idle after a count
        $display("case reset_after_count");
        div_run = 1'b0;
        reset_pulse(33.0);
        check("reset_after_count", outputs_known && count == 0 && overflow == 0 && done == 0,
              $sformatf("count %h done %b overflow %b", count, done, overflow));

        $display("smoke: %0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Stop a hung run
    initial begin
        #5ms;
        $display("FAIL watchdog: simulation did not finish");
        $display("smoke: %0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
