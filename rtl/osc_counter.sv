`timescale 1ns/1ps

module osc_counter #(
    parameter int unsigned TIMEOUT = 262143
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc,
    output logic [17:0] count,
    output logic        done
);

    localparam int TIMER_BITS = $clog2(TIMEOUT + 1);

    logic                  start_meta, start_sync;
    logic                  osc_meta, osc_sync, osc_last;
    logic                  rise, window, timeout;
    logic [4:0]            rises;
    logic [TIMER_BITS-1:0] timer;

    // start synchroniser
    // Every register of the measurement is cleared from start_sync alone, because a start edge
    // near the clock edge could otherwise clear the timer and the edge count in different cycles.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {start_meta, start_sync} <= '0;
        else
            {start_meta, start_sync} <= {start, start_meta};

    // osc synchroniser and edge detect
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {osc_meta, osc_sync, osc_last} <= '0;
        else
            {osc_meta, osc_sync, osc_last} <= {osc, osc_meta, osc_sync};

    assign rise = osc_sync & ~osc_last;

    // Rising edges are numbered from 0 at the first one seen after start_sync, and
    // rises holds how many have been seen. The window opens on the cycle that
    // sees edge 8 and closes on the cycle that sees edge 24, so count is the
    // number of clk cycles from edge 8 to edge 24 (16 periods).
    assign window  = rises >= 5'd9;
    assign timeout = timer == TIMER_BITS'(TIMEOUT - 1);

    // measurement
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rises <= '0;
            timer <= '0;
            count <= '0;
            done  <= 1'b0;
        end else if (!start_sync) begin
            rises <= '0;
            timer <= '0;
            count <= '0;
            done  <= 1'b0;
        end else if (!done) begin
            timer <= timer + 1'b1;

            if (rise)
                rises <= rises + 1'b1;

            if (window && count != '1)
                count <= count + 1'b1;

            if (rise && rises == 5'd24)
                done <= 1'b1;
            else if (timeout) begin
                done  <= 1'b1;
                count <= '1;
            end
        end

endmodule
