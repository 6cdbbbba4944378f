`timescale 1ns/1ps

module self_test_oscillator (
    input  logic enable,
    output logic osc
);

    // set by the bench before enable rises
    real period_ns       = 50_000.0;
    real start_delay_ns  = 300_000.0;
    int  jitter_ps       = 0;
    int  seed            = 1;
    int  stop_after      = -1;
    bit  stuck           = 1'b0;
    bit  stuck_level     = 1'b0;
    int  chatter_periods = 0;
    int  bounce_max_ns   = 100;

    // rising edges since enable rose, chatter left out
    real rise_time [0:255];
    int  rises  = 0;
    int  pulses = 0;
    int  errors = 0;

    initial osc = 1'b0;

    always @(stuck, stuck_level)
        if (stuck)
            osc = stuck_level;

    // The tester clock's edges lie on whole nanoseconds, so no edge of the model is put on one.
    // The value that a flop samples is then never decided by the order of events.
    function automatic real off_grid(input real time_ns);
        longint picoseconds;
        picoseconds = longint'(time_ns * 1000.0);
        if (picoseconds % 1000 == 0)
            picoseconds += 1;
        return picoseconds / 1000.0;
    endfunction

    function automatic real jitter_ns();
        return jitter_ps == 0 ? 0.0 : $dist_normal(seed, 0, jitter_ps) / 1000.0;
    endfunction

    task automatic wait_until(input real time_ns);
        if (time_ns < $realtime) begin
            errors++;
            $display("model error: an edge at %0.3f ns falls before %0.3f ns", time_ns, $realtime);
        end else
            #(time_ns - $realtime);
    endtask

    // a pulse to the other level, gap_ns after the last change
    task automatic pulse(input bit level, input real gap_ns);
        wait_until(off_grid($realtime + gap_ns));
        osc = !level;
        wait_until(off_grid($realtime + $dist_uniform(seed, 1, bounce_max_ns)));
        osc = level;
        pulses++;
    endtask

    // one or two bounces after an edge, then a glitch an eighth of a period later
    task automatic chatter(input bit level);
        repeat ($dist_uniform(seed, 1, 2))
            pulse(level, $dist_uniform(seed, 1, bounce_max_ns));
        pulse(level, period_ns / 8.0);
    endtask

    always @(posedge enable) begin : oscillation
        real origin;
        origin = $realtime + start_delay_ns;
        rises  = 0;
        pulses = 0;
        if (!stuck)
            for (int k = 0; stop_after < 0 || k < stop_after; k++) begin
                wait_until(off_grid(origin + k * period_ns + jitter_ns()));
                osc = 1'b1;
                if (k < $size(rise_time))
                    rise_time[k] = $realtime;
                rises++;
                if (k < chatter_periods)
                    chatter(1'b1);

                wait_until(off_grid(origin + (k + 0.5) * period_ns + jitter_ns()));
                osc = 1'b0;
                if (k < chatter_periods)
                    chatter(1'b0);
            end
    end

    always @(negedge enable) begin
        disable oscillation;
        if (!stuck)
            osc = 1'b0;
    end

endmodule
