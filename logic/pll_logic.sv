module pll_logic #(
    parameter int BIAS_WAIT = 256,
    parameter int OSC_WAIT = 32,
    parameter int PUMP_LEAD = 16,
    parameter int SEARCH_LENGTH = 2048,
    parameter int LOCK_LENGTH = 8
) (
    input  logic       clk,
    input  logic       rstb,
    input  logic       fb,
    input  logic       hi,
    input  logic       lo,

    input  logic       host_write,
    input  logic [3:0] host_address,
    input  logic [7:0] host_write_data,
    output logic [7:0] host_read_data,

    output logic [6:0] band,
    output logic [5:0] dac_p1,
    output logic [5:0] dac_p2,
    output logic [5:0] dac_n1,
    output logic [5:0] dac_n2,
    output logic [2:0] icp,
    output logic       n31,
    output logic       tank_en,
    output logic       div_en,
    output logic       pump_en,
    output logic       out_en,
    output logic       ref_en,
    output logic       preset,
    output logic       run,

    output logic       locked,
    output logic       lost,
    output logic       cal_fail,
    output logic       hunt,
    output logic       busy
);

    localparam int WIDTH = 14;

    localparam logic [3:0] CTRL   = 4'd0;
    localparam logic [3:0] PUMP   = 4'd1;
    localparam logic [3:0] BAND   = 4'd2;
    localparam logic [3:0] DAC_P1 = 4'd3;
    localparam logic [3:0] DAC_P2 = 4'd4;
    localparam logic [3:0] DAC_N1 = 4'd5;
    localparam logic [3:0] DAC_N2 = 4'd6;
    localparam logic [3:0] STATUS = 4'd7;

    logic [4:0]       ctrl;
    logic [WIDTH-1:0] gray;
    logic             hi_sync;
    logic             lo_sync;

    logic             searching;
    logic             search_go;
    logic             search_finished;
    logic             search_fail;
    logic             search_band_write;
    logic [6:0]       search_band;
    logic             search_meter_start;
    logic             active;
    logic             active_before;
    logic             woken;
    logic             clear_flags;

    logic             counting;
    logic             window_checked;
    logic             window_exact;

    logic             meter_start;
    logic             meter_done;
    logic [WIDTH-1:0] meter_count;
    logic [11:0]      meter_length;

    logic             track_band_write;
    logic [6:0]       track_band;
    logic             end_reached;

    // host registers
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            ctrl   <= '0;
            icp    <= 3'd3;
            band   <= 7'd64;
            dac_p1 <= 6'd32;
            dac_p2 <= 6'd32;
            dac_n1 <= 6'd32;
            dac_n2 <= 6'd32;
        end else if (host_write) begin
            case (host_address)
                CTRL:    ctrl   <= host_write_data[4:0];
                PUMP:    icp    <= host_write_data[2:0];
                BAND:    band   <= host_write_data[6:0];
                DAC_P1:  dac_p1 <= host_write_data[5:0];
                DAC_P2:  dac_p2 <= host_write_data[5:0];
                DAC_N1:  dac_n1 <= host_write_data[5:0];
                DAC_N2:  dac_n2 <= host_write_data[5:0];
                default: ;
            endcase
        end else if (search_band_write) begin
            band <= search_band;
        end else if (track_band_write) begin
            band <= track_band;
        end
    end

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            host_read_data <= '0;
        end else begin
            case (host_address)
                CTRL:    host_read_data <= {3'b000, ctrl};
                PUMP:    host_read_data <= {5'b00000, icp};
                BAND:    host_read_data <= {1'b0, band};
                DAC_P1:  host_read_data <= {2'b00, dac_p1};
                DAC_P2:  host_read_data <= {2'b00, dac_p2};
                DAC_N1:  host_read_data <= {2'b00, dac_n1};
                DAC_N2:  host_read_data <= {2'b00, dac_n2};
                STATUS:  host_read_data <= {3'b000, busy, hunt, cal_fail, lost, locked};
                default: host_read_data <= '0;
            endcase
        end
    end

    assign n31 = ctrl[3];

    // feedback count and window flags
    gray_counter #(.WIDTH(WIDTH)) u_counter (
        .fb  (fb),
        .rstb(rstb),
        .gray(gray)
    );

    sync2 #(.WIDTH(2)) u_window (
        .clk (clk),
        .rstb(rstb),
        .d   ({hi, lo}),
        .q   ({hi_sync, lo_sync})
    );

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb)
            active_before <= 1'b0;
        else
            active_before <= active;
    end

    assign meter_start  = searching ? search_meter_start : (active && !active_before);
    assign meter_length = searching ? 12'(SEARCH_LENGTH) : 12'(LOCK_LENGTH);

    fb_meter #(.WIDTH(WIDTH)) u_meter (
        .clk       (clk),
        .rstb      (rstb),
        .gray      (gray),
        .start     (meter_start),
        .continuous(active),
        .length    (meter_length),
        .done      (meter_done),
        .count     (meter_count)
    );

    sequencer #(
        .BIAS_WAIT(BIAS_WAIT),
        .OSC_WAIT (OSC_WAIT),
        .PUMP_LEAD(PUMP_LEAD)
    ) u_sequencer (
        .clk            (clk),
        .rstb           (rstb),
        .start          (ctrl[0]),
        .standby        (ctrl[1]),
        .search         (ctrl[4]),
        .search_finished(search_finished),
        .search_fail    (search_fail),
        .tank_en        (tank_en),
        .div_en         (div_en),
        .out_en         (out_en),
        .ref_en         (ref_en),
        .pump_en        (pump_en),
        .preset         (preset),
        .run            (run),
        .busy           (busy),
        .searching      (searching),
        .search_go      (search_go),
        .active         (active),
        .woken          (woken),
        .clear_flags    (clear_flags)
    );

    // a window of SEARCH_LENGTH clk cycles holds twice as many reference cycles
    band_search #(.WIDTH(WIDTH)) u_search (
        .clk        (clk),
        .rstb       (rstb),
        .enable     (searching),
        .go         (search_go),
        .target     (WIDTH'(2 * SEARCH_LENGTH)),
        .meter_done (meter_done),
        .meter_count(meter_count),
        .meter_start(search_meter_start),
        .band_write (search_band_write),
        .band_value (search_band),
        .finished   (search_finished),
        .fail       (search_fail)
    );

    lock_detect #(
        .WIDTH   (WIDTH),
        .EXPECTED(2 * LOCK_LENGTH)
    ) u_lock (
        .clk           (clk),
        .rstb          (rstb),
        .enable        (active),
        .window_done   (meter_done),
        .window_count  (meter_count),
        .hi            (hi_sync),
        .lo            (lo_sync),
        .locked        (locked),
        .lost          (lost),
        .counting      (counting),
        .window_checked(window_checked),
        .window_exact  (window_exact)
    );

    drift_tracker u_tracker (
        .clk           (clk),
        .rstb          (rstb),
        .enable        (active && ctrl[2]),
        .clear         (clear_flags),
        .locked        (locked),
        .woken         (woken),
        .counting      (counting),
        .window_checked(window_checked),
        .window_exact  (window_exact),
        .hi            (hi_sync),
        .lo            (lo_sync),
        .band          (band),
        .band_write    (track_band_write),
        .band_value    (track_band),
        .end_reached   (end_reached),
        .hunt          (hunt)
    );

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb)
            cal_fail <= 1'b0;
        else if (clear_flags)
            cal_fail <= 1'b0;
        else if ((search_finished && search_fail) || end_reached)
            cal_fail <= 1'b1;
    end

endmodule
