module pulse_catch (
    input  logic clk,
    input  logic rstb,
    input  logic enable,
    input  logic flag,
    output logic seen
);

    logic caught;
    logic acknowledge;
    logic clear_n;

    // a flag pulse can be shorter than a clk period, so it sets a flop by itself
    assign clear_n = rstb & enable & ~acknowledge;

    always_ff @(posedge flag or negedge clear_n) begin
        if (!clear_n)
            caught <= 1'b0;
        else
            caught <= 1'b1;
    end

    sync2 u_sync (
        .clk (clk),
        .rstb(rstb),
        .d   (caught),
        .q   (seen)
    );

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb)
            acknowledge <= 1'b0;
        else
            acknowledge <= seen;
    end

endmodule
