`timescale 1ns/1ps

module counter_tb;

    localparam int unsigned TIMEOUT       = 262143;
    localparam int unsigned SHORT_TIMEOUT = 2000;
    localparam int          CLOCK_250KHZ  = 4000;
    localparam int          CLOCK_1MHZ    = 1000;
    localparam int          CLOCK_20MHZ   = 50;
    localparam logic [17:0] SATURATED     = '1;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        oscillator_enable = 1'b0;
    logic        osc;
    logic [17:0] count, short_count;
    logic        done, short_done;

    int  clock_half_ns   = CLOCK_1MHZ / 2;
    real clock_period_ns = CLOCK_1MHZ;

    osc_counter #(.TIMEOUT(TIMEOUT)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .osc   (osc),
        .count (count),
        .done  (done)
    );

    // The timer is checked at every start phase on this copy, because 26 timeouts of 262,143
    // cycles would take most of the run.
    osc_counter #(.TIMEOUT(SHORT_TIMEOUT)) short_timer (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .osc   (osc),
        .count (short_count),
        .done  (short_done)
    );

    self_test_oscillator oscillator (
        .enable (oscillator_enable),
        .osc    (osc)
    );

    // tester clock, every edge on a whole nanosecond
    always #(clock_half_ns) clk = !clk;

    // reference from what the first flop of each synchroniser samples
    longint edges = 0;
    bit     osc_previous = 1'b0;
    int     counted = 0;
    longint active_from = -1;
    longint sampled_rise_edge [0:63];
    real    sampled_rise_time [0:63];

    always @(posedge clk) begin
        bit start_sample, osc_sample;
        edges++;
        start_sample = rst_n === 1'b1 && start === 1'b1;
        osc_sample   = rst_n === 1'b1 && osc === 1'b1;
        if (!start_sample) begin
            counted     = 0;
            active_from = -1;
        end else begin
            if (active_from < 0)
                active_from = edges;
            if (osc_sample && !osc_previous) begin
                if (counted < $size(sampled_rise_edge)) begin
                    sampled_rise_edge[counted] = edges;
                    sampled_rise_time[counted] = $realtime;
                end
                counted++;
            end
        end
        osc_previous = osc_sample;
    end

    // A rise sampled on edge n is counted on edge n + 2, and start first sampled high on edge n
    // starts the timer on edge n + 2, so the timeout falls on edge n + timeout + 1.
    function automatic bit reference_times_out(input int unsigned timeout);
        return counted < 25 || sampled_rise_edge[24] + 2 > active_from + timeout + 1;
    endfunction

    function automatic longint reference_done_edge(input int unsigned timeout);
        return reference_times_out(timeout) ? active_from + timeout + 1 : sampled_rise_edge[24] + 2;
    endfunction

    function automatic int reference_count(input int unsigned timeout);
        return reference_times_out(timeout) ? int'(SATURATED) : int'(sampled_rise_edge[24] - sampled_rise_edge[8]);
    endfunction

    longint done_edge = 0, short_done_edge = 0;
    real    done_time = 0.0, short_done_time = 0.0;

    always @(posedge done) begin
        done_edge = edges;
        done_time = $realtime;
    end

    always @(posedge short_done) begin
        short_done_edge = edges;
        short_done_time = $realtime;
    end

    // a timer at zero beside a live edge count, count or done is a partial clear
    int partial_clears = 0;

    always @(negedge clk)
        if (rst_n === 1'b1) begin
            if (dut.timer == 0 && (dut.rises != 0 || count != 0 || done !== 1'b0))
                partial_clears++;
            if (short_timer.timer == 0 && (short_timer.rises != 0 || short_count != 0 || short_done !== 1'b0))
                partial_clears++;
        end

    // cases and misses
    int    failures = 0;
    int    cases    = 0;
    string case_name;

    task automatic miss(input string what);
        failures++;
        $display("miss: %s: %s", case_name, what);
    endtask

    task automatic set_clock(input int period_ns);
        @(negedge clk);
        clock_half_ns   = period_ns / 2;
        clock_period_ns = period_ns;
        repeat (4) @(negedge clk);
    endtask

    task automatic begin_case(input string name, input int period_ns);
        case_name = name;
        cases++;
        start             = 1'b0;
        oscillator_enable = 1'b0;
        set_clock(period_ns);
        oscillator.stuck           = 1'b0;
        oscillator.stop_after      = -1;
        oscillator.jitter_ps       = 0;
        oscillator.chatter_periods = 0;
        oscillator.start_delay_ns  = 300_000.0;
        oscillator.errors          = 0;
        partial_clears             = 0;
        done_edge                  = 0;
        short_done_edge            = 0;
        repeat (8) @(negedge clk);
    endtask

    task automatic set_oscillation(input real frequency_hz, input int jitter_per_mille, input int seed);
        oscillator.period_ns = 1e9 / frequency_hz;
        oscillator.jitter_ps = int'(oscillator.period_ns * jitter_per_mille);
        oscillator.seed      = seed;
    endtask

    // the start edge placed offset_ns after a rising clock edge
    task automatic raise_start(input real offset_ns, input bit with_oscillator, output real start_time);
        @(posedge clk);
        #(offset_ns);
        start = 1'b1;
        if (with_oscillator)
            oscillator_enable = 1'b1;
        start_time = $realtime;
    endtask

    task automatic wait_for_done();
        real deadline;
        deadline = $realtime + (TIMEOUT + 16) * clock_period_ns;
        while (done !== 1'b1 && $realtime < deadline)
            @(negedge clk);
        if (done !== 1'b1)
            miss("done never rose");
    endtask

    task automatic wait_for_short_done();
        real deadline;
        deadline = $realtime + (SHORT_TIMEOUT + 16) * clock_period_ns;
        while (short_done !== 1'b1 && $realtime < deadline)
            @(negedge clk);
        if (short_done !== 1'b1)
            miss("the short timer's done never rose");
    endtask

    task automatic wait_for_rises(input int rises);
        while (counted < rises)
            @(negedge clk);
    endtask

    task automatic end_case();
        start             = 1'b0;
        oscillator_enable = 1'b0;
        repeat (4) @(negedge clk);
        if (count !== '0 || done !== 1'b0 || short_count !== '0 || short_done !== 1'b0)
            miss($sformatf("count %0d and done %b after start fell", count, done));
        if (partial_clears != 0)
            miss($sformatf("the timer was zero beside a live edge count, count or done on %0d cycles", partial_clears));
        if (oscillator.errors != 0)
            miss($sformatf("%0d edges of the model fell out of order", oscillator.errors));
    endtask

    // known answers

    task automatic check_against_reference(input string timer, input logic [17:0] got_count,
                                           input longint got_edge, input int unsigned timeout);
        longint expected_edge;
        int     expected_count;
        expected_edge  = reference_done_edge(timeout);
        expected_count = reference_count(timeout);
        $display("case %s: %scount %0d against %0d sampled, done on edge %0d against %0d",
                 case_name, timer, got_count, expected_count, got_edge, expected_edge);
        if (got_count !== 18'(expected_count))
            miss($sformatf("%scount %0d, the sampled edges give %0d", timer, got_count, expected_count));
        if (got_edge != expected_edge)
            miss($sformatf("%sdone on edge %0d, the sampled edges give %0d", timer, got_edge, expected_edge));
    endtask

    task automatic check_reference();
        check_against_reference("", count, done_edge, TIMEOUT);
    endtask

    task automatic check_short_reference();
        check_against_reference("short timer's ", short_count, short_done_edge, SHORT_TIMEOUT);
    endtask

    // Edges 8 and 24 of the counter are the model's rises first + 8 - spurious and
    // first + 24 - spurious, where spurious counts the rises before edge 8 that the counter
    // numbers and the model never made.
    task automatic check_periods(input int first, input int spurious);
        real span_ns, cycles, lag_ns;
        span_ns = oscillator.rise_time[first + 24 - spurious] - oscillator.rise_time[first + 8 - spurious];
        cycles  = span_ns / clock_period_ns;
        lag_ns  = done_time - oscillator.rise_time[first + 24 - spurious];
        $display("case %s: count %0d against %0.3f cycles of 16 model periods, done %0.1f ns after edge 24",
                 case_name, count, cycles, lag_ns);
        if (count === SATURATED || count - cycles > 1.0 || cycles - count > 1.0)
            miss($sformatf("count %0d, 16 model periods are %0.3f cycles", count, cycles));
        if (lag_ns <= 2 * clock_period_ns || lag_ns > 3 * clock_period_ns)
            miss($sformatf("done %0.1f ns after the model's edge 24, not within 2 to 3 cycles", lag_ns));
    endtask

    // done on the clock edge timeout + 2, counting the first edge after start as 1
    task automatic check_timeout(input real start_time, input int unsigned timeout,
                                 input logic [17:0] value, input real at);
        real cycles;
        cycles = (at - start_time) / clock_period_ns;
        $display("case %s: count %h, done %0.3f cycles after start with a timeout of %0d",
                 case_name, value, cycles, timeout);
        if (value !== SATURATED)
            miss($sformatf("count %h at the timeout, not %h", value, SATURATED));
        if (cycles <= timeout + 1 || cycles > timeout + 2)
            miss($sformatf("done %0.3f cycles after start, not within %0d to %0d", cycles, timeout + 1, timeout + 2));
    endtask

    // Every register is cleared on the third clock edge after start falls, and a finished
    // result is held until then.
    task automatic drop_start(input real offset_ns, input bit with_oscillator);
        logic [17:0] held_count;
        logic        held_done;
        @(posedge clk);
        #(offset_ns);
        held_count = count;
        held_done  = done;
        start = 1'b0;
        if (with_oscillator)
            oscillator_enable = 1'b0;
        repeat (2) @(posedge clk);
        #(clock_period_ns / 4.0);
        if (held_done === 1'b1 && (count !== held_count || done !== 1'b1))
            miss($sformatf("count %0d and done %b on the second edge after start fell", count, done));
        @(posedge clk);
        #(clock_period_ns / 4.0);
        if (count !== '0 || done !== 1'b0 || dut.timer != 0 || dut.rises != 0)
            miss($sformatf("count %0d, done %b, timer %0d, edges %0d on the third edge after start fell",
                           count, done, dut.timer, dut.rises));
        if (short_count !== '0 || short_done !== 1'b0 || short_timer.timer != 0 || short_timer.rises != 0)
            miss($sformatf("short timer's count %0d, done %b, timer %0d, edges %0d on the third edge after start fell",
                           short_count, short_done, short_timer.timer, short_timer.rises));
    endtask

    // cases

    task automatic frequency_case(input string name, input int period_ns, input real frequency_hz, input int seed);
        real start_time;
        begin_case(name, period_ns);
        set_oscillation(frequency_hz, 1, seed);
        raise_start(0.37 * period_ns + 0.123, 1'b1, start_time);
        wait_for_done();
        check_reference();
        check_periods(0, 0);
        end_case();
    endtask

    task automatic timeout_case(input string name, input int period_ns, input bit level, input int stop_after);
        real start_time;
        begin_case(name, period_ns);
        set_oscillation(20e3, 1, 7);
        oscillator.stop_after = stop_after;
        if (stop_after < 0) begin
            oscillator.stuck_level = level;
            oscillator.stuck       = 1'b1;
        end
        repeat (8) @(negedge clk);
        raise_start(0.61 * period_ns + 0.321, 1'b1, start_time);
        wait_for_done();
        check_reference();
        check_timeout(start_time, TIMEOUT, count, done_time);
        if (stop_after >= 0 && oscillator.rises != stop_after)
            miss($sformatf("the model made %0d rising edges, not %0d", oscillator.rises, stop_after));
        oscillator.stuck = 1'b0;
        end_case();
    endtask

    // The oscillation runs without jitter and 16 of its periods span the clock edges given by
    // expected, which was worked out by hand from the start offset and the model's first edge.
    task automatic exact_case(input string name, input int period_ns, input real oscillation_ns,
                              input real delay_ns, input int expected);
        real start_time;
        begin_case(name, period_ns);
        oscillator.period_ns      = oscillation_ns;
        oscillator.start_delay_ns = delay_ns;
        raise_start(0.37 * period_ns + 0.123, 1'b1, start_time);
        wait_for_done();
        check_reference();
        if (expected == int'(SATURATED))
            check_timeout(start_time, TIMEOUT, count, done_time);
        else
            check_periods(0, 0);
        if (count !== 18'(expected))
            miss($sformatf("count %0d, the known answer is %0d", count, expected));
        end_case();
    endtask

    // Every rise that the synchroniser samples from the chatter moves the counter's numbering
    // by one edge. Chatter within the first periods of the skip therefore leaves a window of 16
    // clean periods, while chatter up to edge 8 can open the window on a sampled bounce, where
    // the reference alone is the known answer. The chatter must be partly seen and partly missed.
    task automatic chatter_case(input string name, input int period_ns, input int periods,
                                input int bounce_max_ns, input int seed);
        real start_time;
        int  early, seen;
        begin_case(name, period_ns);
        set_oscillation(20e3, 0, seed);
        oscillator.chatter_periods = periods;
        oscillator.bounce_max_ns   = bounce_max_ns;
        raise_start(0.37 * period_ns + 0.123, 1'b1, start_time);
        wait_for_done();
        check_reference();
        early = 0;
        for (int k = 0; k < counted && k < $size(sampled_rise_time); k++)
            if (oscillator.rises <= 8 || sampled_rise_time[k] < oscillator.rise_time[8])
                early++;
        seen = early - 8;
        $display("case %s: %0d chatter pulses in %0d periods, %0d of them sampled as rises",
                 case_name, oscillator.pulses, periods, seen);
        if (seen <= 0)
            miss("the synchroniser sampled none of the chatter");
        if (seen >= oscillator.pulses)
            miss("the synchroniser sampled every chatter pulse");
        if (periods + seen <= 8)
            check_periods(0, seen);
        else if (periods <= 4)
            miss($sformatf("%0d sampled chatter rises reach the window", seen));
        end_case();
    endtask

    task automatic restart_case(input string name, input int period_ns);
        real start_time;
        begin_case(name, period_ns);
        set_oscillation(20e3, 1, 13);
        raise_start(0.37 * period_ns + 0.123, 1'b1, start_time);
        wait_for_rises(14);
        drop_start(0.52 * period_ns + 0.211, 1'b1);
        #20_000;
        raise_start(0.29 * period_ns + 0.077, 1'b1, start_time);
        wait_for_done();
        check_reference();
        check_periods(0, 0);
        end_case();
    endtask

    // The oscillator runs on while start falls and rises, and start rises five clock cycles
    // after a rising edge of osc, so the next rise is unambiguously the counter's edge 0.
    task automatic running_restart_case(input string name, input int period_ns);
        real start_time;
        int  first;
        begin_case(name, period_ns);
        set_oscillation(26e3, 1, 17);
        oscillator_enable = 1'b1;
        raise_start(0.37 * period_ns + 0.123, 1'b0, start_time);
        wait_for_rises(14);
        drop_start(0.52 * period_ns + 0.211, 1'b0);
        repeat (10) @(posedge clk);
        @(posedge osc);
        repeat (5) @(posedge clk);
        first = oscillator.rises;
        raise_start(0.29 * period_ns + 0.077, 1'b0, start_time);
        wait_for_done();
        check_reference();
        check_periods(first, 0);
        end_case();
    endtask

    // A reset released while osc is high leaves osc_last low, so the counter numbers a rise
    // that the model never made as its edge 0.
    task automatic reset_case(input string name, input int period_ns, input bit osc_high_at_release);
        real start_time;
        int  first;
        bit  cleared;
        begin_case(name, period_ns);
        set_oscillation(20e3, 1, 19);
        oscillator_enable = 1'b1;
        raise_start(0.37 * period_ns + 0.123, 1'b0, start_time);
        wait_for_rises(14);
        @(posedge clk);
        #(0.43 * period_ns + 0.031);
        rst_n = 1'b0;
        #1;
        if (count !== '0 || done !== 1'b0)
            miss($sformatf("count %0d and done %b 1 ns into reset", count, done));
        cleared = 1'b1;
        repeat (20) begin
            @(negedge clk);
            cleared &= count === '0 && done === 1'b0;
        end
        if (!cleared)
            miss("count or done left zero during reset");
        if (osc_high_at_release)
            @(posedge osc);
        else
            @(negedge osc);
        repeat (5) @(posedge clk);
        #(0.43 * period_ns + 0.031);
        first = oscillator.rises;
        rst_n = 1'b1;
        wait_for_done();
        check_reference();
        check_periods(first, osc_high_at_release);
        end_case();
    endtask

    // start swept across the clock period, each phase with a measurement, a drop and a timeout
    task automatic phase_case(input int period_ns, input real offset_ns, input int seed);
        real start_time;
        begin_case($sformatf("start %0.3f ns after the edge of a %0d ns clock", offset_ns, period_ns), period_ns);
        set_oscillation(26e3, 1, seed);
        raise_start(offset_ns, 1'b1, start_time);
        wait_for_done();
        check_reference();
        check_periods(0, 0);
        drop_start(offset_ns, 1'b1);
        repeat (4) @(negedge clk);

        oscillator.stuck_level = 1'b0;
        oscillator.stuck       = 1'b1;
        raise_start(offset_ns, 1'b1, start_time);
        wait_for_short_done();
        check_short_reference();
        check_timeout(start_time, SHORT_TIMEOUT, short_count, short_done_time);
        if (done !== 1'b0)
            miss("done rose on the full timer with a stuck osc");
        drop_start(offset_ns, 1'b1);
        oscillator.stuck = 1'b0;
        end_case();
    endtask

    task automatic phase_sweep(input int period_ns);
        real offsets [0:12];
        for (int k = 0; k < 3; k++) begin
            offsets[k]      = 0.001 * (k + 1);
            offsets[12 - k] = period_ns - 0.001 * (k + 1);
        end
        for (int k = 1; k < 8; k++)
            offsets[k + 2] = k * period_ns / 8.0 + 0.001;
        foreach (offsets[k])
            phase_case(period_ns, offsets[k], 100 + k);
    endtask

    // A watchdog ends the run with no figure, which the bench's command reads as a failed run.
    initial begin
        #10_000_000_000;
        $display("watchdog: the run did not finish");
        $finish;
    end

    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        #0.3 rst_n = 1'b1;

        frequency_case("10 kHz, 1 MHz clock", CLOCK_1MHZ, 10e3, 1);
        frequency_case("15.89 kHz (1007 cycles), 1 MHz clock", CLOCK_1MHZ, 16e6 / 1007.0, 2);
        frequency_case("20 kHz, 1 MHz clock", CLOCK_1MHZ, 20e3, 3);
        frequency_case("26 kHz, 1 MHz clock", CLOCK_1MHZ, 26e3, 4);
        frequency_case("10 kHz, 20 MHz clock", CLOCK_20MHZ, 10e3, 5);
        frequency_case("15.89 kHz (1007 cycles), 20 MHz clock", CLOCK_20MHZ, 16e6 / 1007.0, 6);
        frequency_case("20 kHz, 20 MHz clock", CLOCK_20MHZ, 20e3, 7);
        frequency_case("26 kHz, 20 MHz clock", CLOCK_20MHZ, 26e3, 8);

        // slowest, nominal and fastest f_osc of each band, at 0.25, 1 and 20 MHz
        exact_case("20 kHz band, 10 kHz, 0.25 MHz clock", CLOCK_250KHZ, 100_000.0, 300_000.0, 400);
        exact_case("20 kHz band, 16 kHz, 0.25 MHz clock", CLOCK_250KHZ, 62_500.0, 300_000.0, 250);
        exact_case("20 kHz band, 26 kHz, 0.25 MHz clock", CLOCK_250KHZ, 1e6 / 26.0, 300_000.0, 154);

        exact_case("20 kHz band, 10 kHz, 1 MHz clock", CLOCK_1MHZ, 100_000.0, 300_000.0, 1600);
        exact_case("20 kHz band, 16 kHz, 1 MHz clock", CLOCK_1MHZ, 62_500.0, 300_000.0, 1000);
        exact_case("20 kHz band, 26 kHz, 1 MHz clock", CLOCK_1MHZ, 1e6 / 26.0, 300_000.0, 615);

        exact_case("20 kHz band, 10 kHz, 20 MHz clock", CLOCK_20MHZ, 100_000.0, 300_000.0, 32000);
        exact_case("20 kHz band, 16 kHz, 20 MHz clock", CLOCK_20MHZ, 62_500.0, 300_000.0, 20000);
        exact_case("20 kHz band, 26 kHz, 20 MHz clock", CLOCK_20MHZ, 1e6 / 26.0, 300_000.0, 12307);

        exact_case("5 kHz band, 2.5 kHz, 0.25 MHz clock", CLOCK_250KHZ, 400_000.0, 300_000.0, 1600);
        exact_case("5 kHz band, 4 kHz, 0.25 MHz clock", CLOCK_250KHZ, 250_000.0, 300_000.0, 1000);
        exact_case("5 kHz band, 6.5 kHz, 0.25 MHz clock", CLOCK_250KHZ, 1e6 / 6.5, 300_000.0, 615);

        exact_case("5 kHz band, 2.5 kHz, 1 MHz clock", CLOCK_1MHZ, 400_000.0, 300_000.0, 6400);
        exact_case("5 kHz band, 4 kHz, 1 MHz clock", CLOCK_1MHZ, 250_000.0, 300_000.0, 4000);
        exact_case("5 kHz band, 6.5 kHz, 1 MHz clock", CLOCK_1MHZ, 1e6 / 6.5, 300_000.0, 2461);

        exact_case("5 kHz band, 2.5 kHz, 20 MHz clock", CLOCK_20MHZ, 400_000.0, 300_000.0, 128000);
        exact_case("5 kHz band, 4 kHz, 20 MHz clock", CLOCK_20MHZ, 250_000.0, 300_000.0, 80000);
        exact_case("5 kHz band, 6.5 kHz, 20 MHz clock", CLOCK_20MHZ, 1e6 / 6.5, 300_000.0, 49231);

        // 16'hFFFF is an ordinary count at 18 bits
        exact_case("65,535 cycles (4.883 kHz), 20 MHz clock", CLOCK_20MHZ, 65535.0 * CLOCK_20MHZ / 16,
                   300_000.0, 65535);

        // At 20 MHz the slowest measurement (2.5 kHz) ends 9.9 ms after start and the timeout
        // falls at 13.1 ms, so a start 3 ms late is still counted and one 4 ms late is not.
        exact_case("2.5 kHz starting 3 ms after start, 20 MHz clock", CLOCK_20MHZ, 400_000.0,
                   3_000_000.0, 128000);
        exact_case("2.5 kHz starting 4 ms after start, 20 MHz clock", CLOCK_20MHZ, 400_000.0,
                   4_000_000.0, int'(SATURATED));

        timeout_case("osc stuck low, 1 MHz clock", CLOCK_1MHZ, 1'b0, -1);
        timeout_case("osc stuck high, 1 MHz clock", CLOCK_1MHZ, 1'b1, -1);
        timeout_case("osc stuck low, 20 MHz clock", CLOCK_20MHZ, 1'b0, -1);
        timeout_case("osc stuck high, 20 MHz clock", CLOCK_20MHZ, 1'b1, -1);
        timeout_case("osc stopping after 5 periods, 1 MHz clock", CLOCK_1MHZ, 1'b0, 5);
        timeout_case("osc stopping after 5 periods, 20 MHz clock", CLOCK_20MHZ, 1'b0, 5);

        chatter_case("chatter in periods 0 to 3, 1 MHz clock", CLOCK_1MHZ, 4, 250, 21);
        chatter_case("chatter in periods 0 to 3, 20 MHz clock", CLOCK_20MHZ, 4, 12, 23);
        chatter_case("chatter in periods 0 to 7, 1 MHz clock", CLOCK_1MHZ, 8, 250, 22);
        chatter_case("chatter in periods 0 to 7, 20 MHz clock", CLOCK_20MHZ, 8, 12, 24);

        restart_case("start dropped and raised mid-count, 1 MHz clock", CLOCK_1MHZ);
        restart_case("start dropped and raised mid-count, 20 MHz clock", CLOCK_20MHZ);
        running_restart_case("start dropped and raised mid-count, osc running on, 1 MHz clock", CLOCK_1MHZ);
        running_restart_case("start dropped and raised mid-count, osc running on, 20 MHz clock", CLOCK_20MHZ);

        reset_case("rst_n mid-count, released with osc low, 1 MHz clock", CLOCK_1MHZ, 1'b0);
        reset_case("rst_n mid-count, released with osc high, 1 MHz clock", CLOCK_1MHZ, 1'b1);
        reset_case("rst_n mid-count, released with osc low, 20 MHz clock", CLOCK_20MHZ, 1'b0);
        reset_case("rst_n mid-count, released with osc high, 20 MHz clock", CLOCK_20MHZ, 1'b1);

        phase_sweep(CLOCK_1MHZ);
        phase_sweep(CLOCK_20MHZ);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
