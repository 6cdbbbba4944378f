`timescale 1ns/1ps

module counter_reset_tb;

    localparam int TRIALS = 40;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    logic        osc = 1'bx;
    logic [17:0] count;
    logic        done;

    osc_counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .osc   (osc),
        .count (count),
        .done  (done)
    );

    int seed = 7;

    // 0 and 1 only, or x only, z only, or any of the four
    typedef enum int {KNOWN, UNKNOWN, FLOATING, ANY} drive_t;

    function automatic logic level(input drive_t drive);
        case (drive)
            KNOWN:    return logic'($dist_uniform(seed, 0, 1));
            UNKNOWN:  return 1'bx;
            FLOATING: return 1'bz;
            default:
                case ($dist_uniform(seed, 0, 3))
                    0:       return 1'b0;
                    1:       return 1'b1;
                    2:       return 1'bx;
                    default: return 1'bz;
                endcase
        endcase
    endfunction

    // free-running clock once the inputs are known
    bit clock_free = 1'b0;
    int clock_half_ns = 500;

    always begin
        wait (clock_free);
        #(clock_half_ns);
        if (clock_free)
            clk = !clk;
    end

    // every output known on every cycle from the release of reset on
    int    unknown_outputs = 0;
    bit    checking = 1'b0;
    bit    count_unknown, done_unknown;
    int    trial_number;

    task automatic check_outputs();
        if (!count_unknown && $isunknown(count)) begin
            count_unknown = 1'b1;
            unknown_outputs++;
            $display("unknown: trial %0d: count %b at %0.3f ns", trial_number, count, $realtime);
        end
        if (!done_unknown && $isunknown(done)) begin
            done_unknown = 1'b1;
            unknown_outputs++;
            $display("unknown: trial %0d: done %b at %0.3f ns", trial_number, done, $realtime);
        end
    endtask

    always @(negedge clk)
        if (checking)
            check_outputs();

    always @(count, done)
        if (checking)
            check_outputs();

    task automatic wander(input drive_t drive, input bit with_reset);
        repeat ($dist_uniform(seed, 5, 40)) begin
            clk   = level(drive);
            start = level(drive);
            osc   = level(drive);
            if (with_reset)
                rst_n = level(drive);
            #($dist_uniform(seed, 1, 2000) + 0.137);
        end
    endtask

    // A trial drives every input to x, z or random levels before reset and while it is
    // asserted, then releases reset with every input known and runs a measurement.
    task automatic trial(input int number, input drive_t drive);
        logic [17:0] measured;
        trial_number  = number;
        count_unknown = 1'b0;
        done_unknown  = 1'b0;
        clock_half_ns = number % 2 ? 25 : 500;

        wander(drive, 1'b1);
        rst_n = 1'b0;
        wander(drive, 1'b0);

        start = level(KNOWN);
        osc   = level(KNOWN);
        clk   = 1'b0;
        clock_free = 1'b1;
        repeat ($dist_uniform(seed, 0, 4)) @(posedge clk);
        @(posedge clk);
        #(clock_half_ns * 0.61 + 0.029);
        rst_n    = 1'b1;
        checking = 1'b1;
        check_outputs();

        repeat (100) begin
            @(negedge clk);
            osc = level(KNOWN);
        end

        // a measurement with osc at 40 clock cycles a period
        start = 1'b0;
        osc   = 1'b0;
        repeat (4) @(negedge clk);
        start = 1'b1;
        repeat (60) begin
            repeat (20) @(negedge clk);
            osc = !osc;
        end
        measured = count;
        start = 1'b0;
        repeat (4) @(negedge clk);

        checking   = 1'b0;
        clock_free = 1'b0;
        #(clock_half_ns * 2 + 0.211);
        $display("trial %0d: drive %s, count %0d after the measurement", number, drive.name(), measured);
    endtask

    initial begin
        for (int number = 0; number < TRIALS; number++)
            trial(number, number == 0 ? UNKNOWN : number == 1 ? FLOATING : ANY);
        $display("trials = %0d", TRIALS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
