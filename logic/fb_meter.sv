module fb_meter #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             rstb,
    input  logic [WIDTH-1:0] gray,
    input  logic             start,
    input  logic             continuous,
    input  logic [11:0]      length,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] total;
    logic [WIDTH-1:0] base;
    logic [11:0]      elapsed;
    logic             active;

    sync2 #(.WIDTH(WIDTH)) u_sync (
        .clk (clk),
        .rstb(rstb),
        .d   (gray),
        .q   (gray_sync)
    );

    for (genvar i = 0; i < WIDTH; i++) begin : g_binary
        assign binary[i] = ^(gray_sync >> i);
    end

    // a window closes on the sample that opens the next one, so back-to-back windows miss no edge
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            total   <= '0;
            base    <= '0;
            elapsed <= '0;
            active  <= 1'b0;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            total <= binary;
            done  <= 1'b0;
            if (start) begin
                base    <= total;
                elapsed <= 12'd1;
                active  <= 1'b1;
            end else if (active) begin
                if (elapsed == length) begin
                    count <= total - base;
                    done  <= 1'b1;
                    if (continuous) begin
                        base    <= total;
                        elapsed <= 12'd1;
                    end else begin
                        active <= 1'b0;
                    end
                end else begin
                    elapsed <= elapsed + 1'b1;
                end
            end
        end
    end

endmodule
