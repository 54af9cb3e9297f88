// Counter logic testbench

`timescale 1ns / 1ps

module counter_tb;

    localparam real REF_PERIOD = 25.0;
    localparam int  GATE_OPEN = 5;
    localparam int  RETURN_DELAY = 3;
    localparam int  TIMEOUT_CYCLES = 8;
    localparam int  WATCH_MARGIN = 6;
    localparam int  COUNT_FULL = 65535;
    localparam int  JITTER_SIGMA_PS = 3;
    localparam int  JITTER_LIMIT_PS = 10;
    localparam real COUNT_MARGIN = 0.02;
    localparam real NEVER = 1.0e15;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  win = 4'd0;
    logic        div = 1'b0;
    logic [15:0] count;
    logic        done;
    logic        overflow;

    int plan_seed = 4099;
    int jitter_seed = 733;

    int    checks = 0;
    int    failures = 0;
    string failed_names[$];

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

    // Reference clock
    always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

    // Divided clock
    bit  div_enabled = 1'b0;
    real div_period = 6.6;
    real div_anchor = 0.0;
    real div_stop = NEVER;
    int  div_index = 0;
    real gate_time = NEVER;
    int  gate_edges = 0;

    function automatic real jitter_ns();
        int offset_ps;
        offset_ps = $dist_normal(jitter_seed, 0, JITTER_SIGMA_PS);
        if (offset_ps > JITTER_LIMIT_PS) offset_ps = JITTER_LIMIT_PS;
        if (offset_ps < -JITTER_LIMIT_PS) offset_ps = -JITTER_LIMIT_PS;
        return offset_ps / 1000.0;
    endfunction

    // Each rising edge is placed at an absolute time from the anchor, so the
    // 1 ps rounding of each delay does not add up over a long window. The
    // first edge due after div_stop is not made and the source parks low.
    always begin : div_source
        real rise_time;
        wait (div_enabled);
        rise_time = div_anchor + div_index * div_period + jitter_ns();
        div_index++;
        if (rise_time > $realtime) #(rise_time - $realtime);
        if ($realtime > div_stop) begin
            div_enabled = 1'b0;
        end else begin
            div = 1'b1;
            if ($realtime > gate_time) gate_edges++;
            #(rise_time + div_period / 2.0 - $realtime);
            div = 1'b0;
        end
    end

    task automatic stop_div();
        div_stop = $realtime;
        wait (!div_enabled);
    endtask

    task automatic set_div(input real period, input real phase_ns);
        stop_div();
        div_period = period;
        div_anchor = $realtime + phase_ns;
        div_index = 0;
        div_stop = NEVER;
        div_enabled = 1'b1;
    endtask

    // Monitor reference edges and DONE
    int          ref_edges = 0;
    int          done_rises = 0;
    int          done_falls = 0;
    int          rise_edge = 0;
    int          fall_edge = 0;
    logic [15:0] rise_count;
    logic        rise_overflow;

    always @(posedge clk_ref) ref_edges++;

    always @(posedge done) begin
        done_rises++;
        rise_edge = ref_edges;
        rise_count = count;
        rise_overflow = overflow;
    end

    always @(negedge done) begin
        done_falls++;
        fall_edge = ref_edges;
    end

    // Result of the last window
    int          window_rises;
    int          window_falls;
    int          window_latency;
    int          window_fall_at;
    bit          window_done_before;
    logic [15:0] window_count;
    logic        window_overflow;
    logic [15:0] window_count_end;
    logic        window_overflow_end;
    logic        window_done_end;

    // Checking helpers
    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (ok) begin
            $display("PASS %s: %s", name, detail);
        end else begin
            failures++;
            failed_names.push_back(name);
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic bit known(input logic [17:0] value);
        return (^value) !== 1'bx;
    endfunction

    function automatic real edges_offered(input int window_bits, input real period);
        return (2.0 ** window_bits) * REF_PERIOD / period;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(plan_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic int pick(input int low, input int high);
        return $dist_uniform(plan_seed, low, high);
    endfunction

    // Draw a DIV period whose expected count sits clear of an integer, so
    // that the jitter cannot move the count outside its floor and ceiling.
    function automatic real pick_period(input int window_bits, input real low_mhz, input real high_mhz);
        real period;
        real offered;
        real fraction;
        for (int attempt = 0; attempt < 1000; attempt++) begin
            period = 1000.0 / uniform(low_mhz, high_mhz);
            offered = edges_offered(window_bits, period);
            fraction = offered - $floor(offered);
            if (fraction > COUNT_MARGIN && fraction < 1.0 - COUNT_MARGIN) return period;
        end
        $fatal(1, "no DIV period found for WIN %0d between %.1f and %.1f MHz", window_bits, low_mhz, high_mhz);
        return 0.0;
    endfunction

    function automatic int draw_window_bits();
        int draw;
        draw = pick(0, 99);
        if (draw < 60) return pick(0, 6);
        if (draw < 90) return pick(7, 10);
        if (draw < 98) return pick(11, 12);
        return 13;
    endfunction

    function automatic int watch_cycles(input int window_bits);
        return GATE_OPEN + (1 << window_bits) + TIMEOUT_CYCLES + WATCH_MARGIN;
    endfunction

    // Run one window and record what DONE and the count did
    // START rises phase_ns after a reference edge and stays high for
    // hold_cycles. A second START pulse, a late WIN change and a DIV stop
    // inside the window are placed relative to that edge when asked for.
    task automatic run_window(input int window_bits, input real phase_ns, input int hold_cycles,
                              input int extra_cycles, input int again_at, input int late_bits,
                              input real stop_after);
        int first_edge;
        int rises_before;
        int falls_before;
        real base_time;

        win = 4'(window_bits);
        @(posedge clk_ref);
        base_time = $realtime;
        rises_before = done_rises;
        falls_before = done_falls;
        window_done_before = done === 1'b1;
        gate_time = base_time + GATE_OPEN * REF_PERIOD;
        gate_edges = 0;
        if (stop_after > 0.0) div_stop = gate_time + stop_after * div_period;

        #(phase_ns);
        first_edge = ref_edges + 1;
        start = 1'b1;
        fork
            begin
                #(hold_cycles * REF_PERIOD);
                start = 1'b0;
            end
            if (again_at > 0) begin
                #(again_at * REF_PERIOD);
                start = 1'b1;
                #(2 * REF_PERIOD);
                start = 1'b0;
            end
            if (late_bits >= 0) begin
                #((GATE_OPEN + 1) * REF_PERIOD);
                win = 4'(late_bits);
            end
        join_none

        repeat (watch_cycles(window_bits) + extra_cycles) @(posedge clk_ref);
        #1;
        window_rises = done_rises - rises_before;
        window_falls = done_falls - falls_before;
        window_latency = rise_edge - first_edge + 1;
        window_fall_at = fall_edge - first_edge + 1;
        window_count = rise_count;
        window_overflow = rise_overflow;
        window_count_end = count;
        window_overflow_end = overflow;
        window_done_end = done;
        wait (start === 1'b0);
    endtask

    // Judge the last window
    task automatic check_count(input string name, input int low, input int high, input string about);
        int saturated_low;
        int saturated_high;
        bit over_low;
        bit over_high;
        bit ok;
        saturated_low = low > COUNT_FULL ? COUNT_FULL : low;
        saturated_high = high > COUNT_FULL ? COUNT_FULL : high;
        over_low = low > COUNT_FULL;
        over_high = high > COUNT_FULL;
        ok = window_rises >= 1 && known({window_count, window_overflow, 1'b0})
             && ((window_count == saturated_low && window_overflow == over_low)
                 || (window_count == saturated_high && window_overflow == over_high))
             && window_count_end === window_count && window_overflow_end === window_overflow;
        check({name, "_count"}, ok,
              $sformatf("%s, count %0d overflow %b, expected %0d or %0d with overflow %b or %b, %0d at the end",
                        about, window_count, window_overflow, saturated_low, saturated_high,
                        over_low, over_high, window_count_end));
    endtask

    task automatic check_done(input string name, input int window_bits, input bit div_live);
        int expected;
        expected = GATE_OPEN + (1 << window_bits) + (div_live ? RETURN_DELAY : TIMEOUT_CYCLES);
        check({name, "_done"}, window_rises == 1 && window_latency == expected && window_done_end === 1'b1,
              $sformatf("WIN %0d, DONE rose %0d times, %0d reference cycles after START, expected once after %0d",
                        window_bits, window_rises, window_latency, expected));
    endtask

    // DONE from the last window must fall before the gate opens and then
    // stay low until the window has closed.
    task automatic check_quiet(input string name);
        bit ok;
        string detail;
        if (window_done_before) begin
            ok = window_falls == 1 && window_fall_at >= 1 && window_fall_at < GATE_OPEN;
            detail = $sformatf("DONE fell %0d times, last on edge %0d after START, and rose %0d times",
                               window_falls, window_fall_at, window_rises);
        end else begin
            ok = window_falls == 0;
            detail = $sformatf("DONE was low before START, fell %0d times and rose %0d times",
                               window_falls, window_rises);
        end
        check({name, "_quiet"}, ok && window_rises == 1, detail);
    endtask

    // Run a window on a running DIV and judge all of it
    task automatic live_window(input string name, input int window_bits, input real period,
                               input real phase_ns, input int hold_cycles, input int extra_cycles,
                               input int again_at, input int late_bits);
        real offered;
        offered = edges_offered(window_bits, period);
        run_window(window_bits, phase_ns, hold_cycles, extra_cycles, again_at, late_bits, 0.0);
        check_count(name, $rtoi($floor(offered)), $rtoi($floor(offered)) + 1,
                    $sformatf("WIN %0d at %.4f MHz, %.3f edges offered", window_bits, 1000.0 / period, offered));
        check_done(name, window_bits, 1'b1);
        check_quiet(name);
    endtask

    task automatic dead_window(input string name, input int window_bits, input real phase_ns);
        run_window(window_bits, phase_ns, 1, 0, 0, -1, 0.0);
        check_count(name, 0, 0, $sformatf("WIN %0d with DIV stopped", window_bits));
        check_done(name, window_bits, 1'b0);
        check_quiet(name);
    endtask

    task automatic new_div(input real period);
        set_div(period, uniform(0.0, period));
        repeat (3) @(posedge clk_ref);
    endtask

    task automatic reset_pulse(input real low_ns);
        #(uniform(0.5, REF_PERIOD - 0.5));
        rst_n = 1'b0;
        #(low_ns);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
    endtask

    initial begin
        string name;
        int window_bits;
        int late_bits;
        int edges_left;
        int rises_before;
        real period;
        real phase_ns;
        real stop_after;
        bit cleared;
        bit quiet;

        // Start from reset with DIV running
        $display("case start");
        set_div(pick_period(3, 140.0, 160.0), 1.3);
        #40;
        reset_pulse(40.0);

        // Random windows, frequencies and START phases
        $display("case random");
        for (int index = 0; index < 48; index++) begin
            window_bits = draw_window_bits();
            if (pick(0, 3) == 0) period = pick_period(window_bits, 160.0, 200.0);
            else                 period = pick_period(window_bits, 140.0, 160.0);
            new_div(period);
            name = $sformatf("random_%02d", index);
            live_window(name, window_bits, period, uniform(0.5, REF_PERIOD - 0.5), pick(1, 3), 0, 0, -1);
        end

        // DIV phase swept against the gate at one frequency
        $display("case phase_sweep");
        period = pick_period(2, 150.0, 155.0);
        for (int step = 0; step < 12; step++) begin
            stop_div();
            @(posedge clk_ref);
            set_div(period, (step + 0.5) * period / 12.0);
            repeat (3) @(posedge clk_ref);
            name = $sformatf("phase_sweep_%02d", step);
            live_window(name, 2, period, (step + 0.5) * REF_PERIOD / 12.0, 1, 0, 0, -1);
        end

        // WIN changed while the window is open
        $display("case late_win");
        for (int index = 0; index < 3; index++) begin
            window_bits = pick(3, 7);
            late_bits = (window_bits + pick(1, 8)) % 16;
            period = pick_period(window_bits, 140.0, 160.0);
            new_div(period);
            name = $sformatf("late_win_%0d", index);
            live_window(name, window_bits, period, uniform(0.5, REF_PERIOD - 0.5), 1, 0, 0, late_bits);
        end

        // START raised again inside the window
        $display("case start_again");
        for (int index = 0; index < 3; index++) begin
            window_bits = pick(4, 7);
            period = pick_period(window_bits, 140.0, 160.0);
            new_div(period);
            name = $sformatf("start_again_%0d", index);
            live_window(name, window_bits, period, uniform(0.5, REF_PERIOD - 0.5), 1,
                        1 << window_bits, pick(GATE_OPEN, 1 << window_bits), -1);
        end

        // START held high for 40 reference cycles
        $display("case long_start");
        for (int index = 0; index < 4; index++) begin
            window_bits = index < 3 ? 2 * index : 6;
            period = pick_period(window_bits, 140.0, 160.0);
            new_div(period);
            name = $sformatf("long_start_%0d", index);
            live_window(name, window_bits, period, uniform(0.5, REF_PERIOD - 0.5), 40, 40, 0, -1);
        end

        // DIV stopped before the window
        $display("case div_stopped");
        for (int index = 0; index < 3; index++) begin
            window_bits = 2 * index + 1;
            new_div(pick_period(window_bits, 140.0, 160.0));
            stop_div();
            repeat (pick(1, 6)) @(posedge clk_ref);
            dead_window($sformatf("div_stopped_%0d", index), window_bits, uniform(0.5, REF_PERIOD - 0.5));
        end

        // DIV stopped during the window, then a window with DIV still stopped
        $display("case div_stopped_mid");
        for (int index = 0; index < 3; index++) begin
            window_bits = 4 + 2 * index;
            period = pick_period(window_bits, 140.0, 160.0);
            new_div(period);
            stop_after = pick(3, $rtoi(edges_offered(window_bits, period)) - 3) + 0.5;
            name = $sformatf("div_stopped_mid_%0d", index);
            run_window(window_bits, uniform(0.5, REF_PERIOD - 0.5), 1, 0, 0, -1, stop_after);
            check_count(name, gate_edges - 2, gate_edges - 2,
                        $sformatf("WIN %0d at %.4f MHz, DIV stopped %.1f periods into the window after %0d edges",
                                  window_bits, 1000.0 / period, stop_after, gate_edges));
            check_done(name, window_bits, 1'b0);
            check_quiet(name);
            dead_window($sformatf("div_stopped_next_%0d", index), pick(0, 3), uniform(0.5, REF_PERIOD - 0.5));
            window_bits = pick(0, 5);
            period = pick_period(window_bits, 140.0, 160.0);
            new_div(period);
            live_window($sformatf("div_restarted_%0d", index), window_bits, period,
                        uniform(0.5, REF_PERIOD - 0.5), 1, 0, 0, -1);
        end

        // Reset in the middle of a window
        $display("case reset_mid");
        for (int index = 0; index < 3; index++) begin
            window_bits = 5 + 2 * index;
            period = pick_period(window_bits, 140.0, 160.0);
            new_div(period);
            name = $sformatf("reset_mid_%0d", index);
            win = 4'(window_bits);
            @(posedge clk_ref);
            #(uniform(0.5, REF_PERIOD - 0.5));
            start = 1'b1;
            #(REF_PERIOD);
            start = 1'b0;
            repeat (GATE_OPEN + pick(1, (1 << window_bits) - 2)) @(posedge clk_ref);
            #(uniform(0.5, REF_PERIOD - 0.5));
            rst_n = 1'b0;
            #0.2;
            cleared = known({count, done, overflow}) && count == 16'd0 && done == 1'b0 && overflow == 1'b0;
            #(uniform(0.2, 2.0 * REF_PERIOD));
            cleared &= known({count, done, overflow}) && count == 16'd0 && done == 1'b0 && overflow == 1'b0;
            check({name, "_cleared"}, cleared,
                  $sformatf("WIN %0d, count %h done %b overflow %b while RST_N is low", window_bits,
                            count, done, overflow));

            rst_n = 1'b1;
            rises_before = done_rises;
            quiet = 1'b1;
            edges_left = watch_cycles(window_bits);
            repeat (edges_left) begin
                @(negedge clk_ref);
                quiet &= known({count, done, overflow}) && count == 16'd0 && done == 1'b0 && overflow == 1'b0;
            end
            check({name, "_idle"}, quiet && done_rises == rises_before,
                  $sformatf("DONE rose %0d times and count is %0d in %0d cycles after RST_N",
                            done_rises - rises_before, count, edges_left));

            window_bits = pick(1, 6);
            period = pick_period(window_bits, 140.0, 160.0);
            new_div(period);
            live_window($sformatf("reset_next_%0d", index), window_bits, period,
                        uniform(0.5, REF_PERIOD - 0.5), 1, 0, 0, -1);
        end

        // Long windows near and past a full count
        $display("case overflow");
        phase_ns = uniform(0.5, REF_PERIOD - 0.5);
        period = (2.0 ** 14) * REF_PERIOD / 65534.5;
        new_div(period);
        live_window("full_below", 14, period, phase_ns, 1, 0, 0, -1);

        period = (2.0 ** 14) * REF_PERIOD / 65536.5;
        new_div(period);
        live_window("full_above", 14, period, uniform(0.5, REF_PERIOD - 0.5), 1, 0, 0, -1);

        period = pick_period(14, 185.0, 195.0);
        new_div(period);
        live_window("overflow_fast", 14, period, uniform(0.5, REF_PERIOD - 0.5), 1, 0, 0, -1);

        period = pick_period(15, 145.0, 155.0);
        new_div(period);
        live_window("overflow_longest", 15, period, uniform(0.5, REF_PERIOD - 0.5), 1, 0, 0, -1);

        period = pick_period(3, 140.0, 160.0);
        new_div(period);
        live_window("overflow_next", 3, period, uniform(0.5, REF_PERIOD - 0.5), 1, 0, 0, -1);

        // Report
        $display("logic: checks %0d failures %0d", checks, failures);
        foreach (failed_names[index]) $display("failed check %s", failed_names[index]);
        $finish;
    end

    // Stop a hung run after a fixed number of reference cycles
    initial begin
        repeat (400000) @(posedge clk_ref);
        $fatal(1, "counter_tb did not finish in 400000 reference cycles");
    end

endmodule
