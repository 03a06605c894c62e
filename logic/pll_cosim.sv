module pll_cosim #(
    parameter int RELEASE_CLOCK = 16,
    parameter bit TANK_FROM_LOGIC = 1'b0,
    parameter bit PUMP_FROM_LOGIC = 1'b0,
    parameter int PUMP_LEAD = 16
) (
    input  logic [9:0]  pins,
    input  logic [30:0] codes,
    output logic [15:0] lines,
    output logic [30:0] code_lines
);

    localparam int WRITES = 7;
    localparam int OSC_WAIT = RELEASE_CLOCK - 3;

    logic       rstb;
    logic       clk;
    logic       fb;
    logic       hi;
    logic       lo;
    logic [2:0] pump;
    logic       n31;
    logic       track;

    logic       host_write;
    logic [3:0] host_address;
    logic [7:0] host_write_data;
    logic [7:0] host_read_data;
    logic [3:0] write_index;
    logic       handed_over;

    logic [6:0] band;
    logic [5:0] dac_p1, dac_p2, dac_n1, dac_n2;
    logic [2:0] icp;
    logic       logic_n31, tank_en, div_en, pump_en, out_en, ref_en, preset, run;
    logic       locked, lost, cal_fail, hunt, busy;
    logic       tank_line, pump_line;

    assign {rstb, clk, fb, hi, lo, pump, n31, track} = pins;

    // ctrl is written first, so that the sequencer starts the divider on clk edge 3 and it has the
    // whole oscillator wait to settle; the codes follow while the lines still show the wrapper's.
    // A pump held on by the wrapper gets a lead that spans the whole wait, so that the sequencer's
    // pump_en is already high at the hand-over.
    pll_logic #(
        .BIAS_WAIT(1),
        .OSC_WAIT (OSC_WAIT),
        .PUMP_LEAD(PUMP_FROM_LOGIC ? PUMP_LEAD : OSC_WAIT)
    ) u_logic (
        .clk            (clk),
        .rstb           (rstb),
        .fb             (fb),
        .hi             (hi),
        .lo             (lo),
        .host_write     (host_write),
        .host_address   (host_address),
        .host_write_data(host_write_data),
        .host_read_data (host_read_data),
        .band           (band),
        .dac_p1         (dac_p1),
        .dac_p2         (dac_p2),
        .dac_n1         (dac_n1),
        .dac_n2         (dac_n2),
        .icp            (icp),
        .n31            (logic_n31),
        .tank_en        (tank_en),
        .div_en         (div_en),
        .pump_en        (pump_en),
        .out_en         (out_en),
        .ref_en         (ref_en),
        .preset         (preset),
        .run            (run),
        .locked         (locked),
        .lost           (lost),
        .cal_fail       (cal_fail),
        .hunt           (hunt),
        .busy           (busy)
    );

    // host: start without a search, then the preset codes
    always_comb begin
        host_write      = write_index < WRITES;
        host_address    = write_index;
        host_write_data = 8'd0;
        case (write_index)
            4'd0: begin
                host_address    = 4'd0;
                host_write_data = {3'b000, 1'b0, n31, track, 1'b0, 1'b1};
            end
            4'd1: begin
                host_address    = 4'd2;
                host_write_data = {1'b0, codes[30:24]};
            end
            4'd2: begin
                host_address    = 4'd3;
                host_write_data = {2'b00, codes[23:18]};
            end
            4'd3: begin
                host_address    = 4'd4;
                host_write_data = {2'b00, codes[17:12]};
            end
            4'd4: begin
                host_address    = 4'd5;
                host_write_data = {2'b00, codes[11:6]};
            end
            4'd5: begin
                host_address    = 4'd6;
                host_write_data = {2'b00, codes[5:0]};
            end
            4'd6: begin
                host_address    = 4'd1;
                host_write_data = {5'b00000, pump};
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb)
            write_index <= '0;
        else if (write_index < WRITES)
            write_index <= write_index + 1'b1;
    end

    // Until the sequencer has started the oscillator and every code is written, the codes show the
    // state that it is about to reach, so that a deck starting in the middle of the sequence sees
    // its codes from time zero. Unless TANK_FROM_LOGIC or PUMP_FROM_LOGIC is set, tank_en and
    // pump_en are held high as well, because the tank and the pump take longer to start than a
    // deck can afford. Every other line comes from the sequencer from reset.
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb)
            handed_over <= 1'b0;
        else if (tank_en && write_index == WRITES)
            handed_over <= 1'b1;
    end

    assign tank_line = TANK_FROM_LOGIC || handed_over ? tank_en : 1'b1;
    assign pump_line = PUMP_FROM_LOGIC || handed_over ? pump_en : 1'b1;

    always_comb begin
        if (handed_over) begin
            code_lines = {band, dac_p1, dac_p2, dac_n1, dac_n2};
            lines      = {tank_line, div_en, pump_line, out_en, ref_en, preset, run, icp, logic_n31,
                          locked, lost, cal_fail, hunt, busy};
        end else begin
            code_lines = codes;
            lines      = {tank_line, div_en, pump_line, out_en, ref_en, preset, run, pump, n31, 5'b00001};
        end
    end

endmodule
