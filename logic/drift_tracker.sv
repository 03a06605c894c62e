module drift_tracker #(
    parameter int HOLD = 8,
    parameter int WAIT = 512,
    parameter int START_WAIT = 32,
    parameter int HUNT_CYCLES = 7865
) (
    input  logic       clk,
    input  logic       rstb,
    input  logic       enable,
    input  logic       clear,
    input  logic       locked,
    input  logic       woken,
    input  logic       counting,
    input  logic       window_checked,
    input  logic       window_exact,
    input  logic       hi,
    input  logic       lo,
    input  logic [6:0] band,
    output logic       band_write,
    output logic [6:0] band_value,
    output logic       end_reached,
    output logic       hunt
);

    logic [3:0]  hi_count;
    logic [3:0]  lo_count;
    logic [9:0]  wait_count;
    logic [9:0]  outside_cycles;
    logic [12:0] since_step;
    logic        armed;
    logic        wake_ready;
    logic        stepped;
    logic        last_down;
    logic        request_down;
    logic        request;

    // hi means vd sits at the top of its window, so the tank wants a band of higher frequency (lower code)
    assign request      = (hi_count == 4'(HOLD - 1) && hi) || (lo_count == 4'(HOLD - 1) && lo);
    assign request_down = hi_count == 4'(HOLD - 1) && hi;

    // After a wake the lock point can lie past a trip, where locked never asserts. The tracker then
    // arms once hi or lo has held for START_WAIT cycles with every count window exact, which the
    // overshoot of an acquisition does not last.
    assign wake_ready = woken && window_checked && window_exact && outside_cycles >= 10'(START_WAIT - 1);

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            hi_count       <= '0;
            lo_count       <= '0;
            wait_count     <= '0;
            outside_cycles <= '0;
            since_step     <= '0;
            armed          <= 1'b0;
            stepped        <= 1'b0;
            last_down      <= 1'b0;
            band_write     <= 1'b0;
            band_value     <= 7'd64;
            end_reached    <= 1'b0;
            hunt           <= 1'b0;
        end else begin
            band_write  <= 1'b0;
            end_reached <= 1'b0;
            if (clear)
                hunt <= 1'b0;

            if (since_step != 13'(HUNT_CYCLES))
                since_step <= since_step + 1'b1;

            if (!counting || !(hi || lo) || (window_checked && !window_exact))
                outside_cycles <= '0;
            else if (outside_cycles != 10'(START_WAIT - 1))
                outside_cycles <= outside_cycles + 1'b1;

            if (!enable) begin
                hi_count   <= '0;
                lo_count   <= '0;
                wait_count <= '0;
                armed      <= 1'b0;
                stepped    <= 1'b0;
            end else if (!armed) begin
                armed <= locked || wake_ready;
            end else if (wait_count != 0) begin
                wait_count <= wait_count - 1'b1;
                hi_count   <= '0;
                lo_count   <= '0;
            end else if (!hunt) begin
                hi_count <= hi ? hi_count + 1'b1 : '0;
                lo_count <= lo ? lo_count + 1'b1 : '0;

                if (request) begin
                    hi_count   <= '0;
                    lo_count   <= '0;
                    wait_count <= 10'(WAIT - 1);
                    if ((request_down && band == 7'd0) || (!request_down && band == 7'd127)) begin
                        end_reached <= 1'b1;
                    end else begin
                        band_write <= 1'b1;
                        band_value <= request_down ? band - 1'b1 : band + 1'b1;
                        if (stepped && last_down != request_down && since_step < 13'(HUNT_CYCLES))
                            hunt <= 1'b1;
                        stepped    <= 1'b1;
                        last_down  <= request_down;
                        since_step <= '0;
                    end
                end
            end
        end
    end

endmodule
