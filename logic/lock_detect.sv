module lock_detect #(
    parameter int WIDTH = 14,
    parameter int EXPECTED = 16,
    parameter int WINDOWS = 4
) (
    input  logic             clk,
    input  logic             rstb,
    input  logic             enable,
    input  logic             window_done,
    input  logic [WIDTH-1:0] window_count,
    input  logic             hi,
    input  logic             lo,
    output logic             locked,
    output logic             lost,
    output logic             counting,
    output logic             window_checked,
    output logic             window_exact
);

    logic [2:0] good;
    logic       window_outside;

    assign window_exact   = window_count == WIDTH'(EXPECTED);
    assign window_checked = counting && window_done;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            good           <= '0;
            window_outside <= 1'b0;
            locked         <= 1'b0;
            lost           <= 1'b0;
            counting       <= 1'b0;
        end else if (!enable) begin
            good           <= '0;
            window_outside <= 1'b0;
            locked         <= 1'b0;
            lost           <= 1'b0;
            counting       <= 1'b0;
        end else if (!counting) begin
            // the first window opens before the counter's first edge has crossed the synchroniser
            window_outside <= 1'b0;
            counting       <= window_done;
        end else begin
            if (window_done)
                window_outside <= hi | lo;
            else
                window_outside <= window_outside | hi | lo;

            // a control line outside the window stops acquisition, but a held lock survives it
            if (window_done && !window_exact) begin
                good   <= '0;
                locked <= 1'b0;
                lost   <= 1'b1;
            end else if (window_done) begin
                if (window_outside || hi || lo) begin
                    good <= '0;
                end else if (good == 3'(WINDOWS - 1)) begin
                    good   <= good + 1'b1;
                    locked <= 1'b1;
                    lost   <= 1'b0;
                end else if (good < 3'(WINDOWS - 1)) begin
                    good <= good + 1'b1;
                end
            end
        end
    end

endmodule
