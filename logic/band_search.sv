module band_search #(
    parameter int WIDTH = 14,
    parameter int SETTLE = 16,
    parameter int STEP_COUNTS = 7
) (
    input  logic             clk,
    input  logic             rstb,
    input  logic             enable,
    input  logic             go,
    input  logic [WIDTH-1:0] target,
    input  logic             meter_done,
    input  logic [WIDTH-1:0] meter_count,
    output logic             meter_start,
    output logic             band_write,
    output logic [6:0]       band_value,
    output logic             finished,
    output logic             fail
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        MEASURING
    } state_t;

    typedef enum logic [1:0] {
        BITS,
        CODE,
        NEXT
    } phase_t;

    state_t           state;
    phase_t           phase;
    logic [6:0]       code;
    logic [6:0]       trial;
    logic [2:0]       bit_index;
    logic [3:0]       settle_count;
    logic [WIDTH-1:0] code_count;

    logic signed [WIDTH+1:0] code_error;
    logic signed [WIDTH+1:0] next_error;
    logic signed [WIDTH+1:0] final_error;
    logic [6:0]              chosen;
    logic [WIDTH-1:0]        chosen_count;

    // errors of the two candidates, code above the target and code + 1 below it
    assign code_error = $signed({2'b00, code_count}) - $signed({2'b00, target});
    assign next_error = $signed({2'b00, target}) - $signed({2'b00, meter_count});

    always_comb begin
        chosen       = code;
        chosen_count = code_count;
        if (phase == NEXT && next_error < code_error) begin
            chosen       = code + 1'b1;
            chosen_count = meter_count;
        end
    end

    assign final_error = $signed({2'b00, chosen_count}) - $signed({2'b00, target});

    function automatic logic missed(input logic [6:0] candidate, input logic signed [WIDTH+1:0] error);
        logic signed [WIDTH+1:0] limit;
        limit = (WIDTH+2)'(STEP_COUNTS + 2);
        missed = (error > limit) || (error < -limit)
              || (candidate == 7'd0 && error < 0)
              || (candidate == 7'd127 && error > 0);
    endfunction

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            state        <= IDLE;
            phase        <= BITS;
            code         <= '0;
            trial        <= '0;
            bit_index    <= '0;
            settle_count <= '0;
            code_count   <= '0;
            meter_start  <= 1'b0;
            band_write   <= 1'b0;
            band_value   <= 7'd64;
            finished     <= 1'b0;
            fail         <= 1'b0;
        end else begin
            meter_start <= 1'b0;
            band_write  <= 1'b0;
            finished    <= 1'b0;

            if (!enable)
                state <= IDLE;
            else case (state)
                IDLE: begin
                    if (go) begin
                        phase        <= BITS;
                        code         <= '0;
                        trial        <= 7'd64;
                        bit_index    <= 3'd6;
                        band_value   <= 7'd64;
                        band_write   <= 1'b1;
                        settle_count <= '0;
                        fail         <= 1'b0;
                        state        <= SETTLING;
                    end
                end

                SETTLING: begin
                    if (settle_count == 4'(SETTLE - 1)) begin
                        meter_start <= 1'b1;
                        state       <= MEASURING;
                    end else begin
                        settle_count <= settle_count + 1'b1;
                    end
                end

                MEASURING: begin
                    if (meter_done) begin
                        settle_count <= '0;
                        case (phase)
                            // a band at or above the target keeps its bit, since frequency falls with code
                            BITS: begin
                                if (meter_count >= target) begin
                                    code <= trial;
                                end
                                if (bit_index == 0) begin
                                    phase      <= CODE;
                                    band_value <= (meter_count >= target) ? trial : code;
                                    band_write <= 1'b1;
                                end else begin
                                    bit_index  <= bit_index - 1'b1;
                                    trial      <= ((meter_count >= target) ? trial : code) | (7'd1 << (bit_index - 1'b1));
                                    band_value <= ((meter_count >= target) ? trial : code) | (7'd1 << (bit_index - 1'b1));
                                    band_write <= 1'b1;
                                end
                                state <= SETTLING;
                            end

                            CODE: begin
                                code_count <= meter_count;
                                if (code == 7'd127) begin
                                    fail     <= missed(code, $signed({2'b00, meter_count}) - $signed({2'b00, target}));
                                    finished <= 1'b1;
                                    state    <= IDLE;
                                end else begin
                                    phase      <= NEXT;
                                    band_value <= code + 1'b1;
                                    band_write <= 1'b1;
                                    state      <= SETTLING;
                                end
                            end

                            default: begin
                                band_value <= chosen;
                                band_write <= 1'b1;
                                fail       <= missed(chosen, final_error);
                                finished   <= 1'b1;
                                state      <= IDLE;
                            end
                        endcase
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
