module gray_counter #(
    parameter int WIDTH = 14
) (
    input  logic             fb,
    input  logic             rstb,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // the code is registered so that one bit changes on each fb edge
    always_ff @(posedge fb or negedge rstb) begin
        if (!rstb) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end
    end

endmodule
