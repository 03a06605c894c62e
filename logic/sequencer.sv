module sequencer #(
    parameter int BIAS_WAIT = 256,
    parameter int OSC_WAIT = 32,
    parameter int PUMP_LEAD = 16
) (
    input  logic clk,
    input  logic rstb,
    input  logic start,
    input  logic standby,
    input  logic search,
    input  logic search_finished,
    input  logic search_fail,
    output logic tank_en,
    output logic div_en,
    output logic out_en,
    output logic ref_en,
    output logic pump_en,
    output logic preset,
    output logic run,
    output logic busy,
    output logic searching,
    output logic search_go,
    output logic active,
    output logic woken,
    output logic clear_flags
);

    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        START,
        SEARCH,
        PAUSE,
        RELEASE,
        ACTIVE,
        STANDBY,
        HALT
    } state_t;

    state_t      state;
    state_t      next;
    logic [8:0]  timer;
    logic [8:0]  next_timer;
    logic        calibrated;
    logic        running;
    logic        pump_lead;
    logic        search_due;
    logic [8:0]  start_timer;

    // pump_en rises the lead ahead of a release, while the preset holds the lines and the PFD is
    // in reset, so that the pump delivers its full charge from the first reference cycle
    localparam int PAUSE_WAIT = PUMP_LEAD + 1;
    localparam int START_WAIT = PUMP_LEAD > OSC_WAIT ? PUMP_LEAD : OSC_WAIT;

    assign running = next == START || next == SEARCH || next == PAUSE || next == RELEASE || next == ACTIVE;
    assign search_due  = search && !calibrated;
    assign start_timer = search_due ? 9'(OSC_WAIT - 1) : 9'(START_WAIT - 1);
    assign pump_lead   = (next == START && !search_due && next_timer < 9'(PUMP_LEAD))
        || (next == PAUSE && next_timer < 9'(PUMP_LEAD));

    always_comb begin
        next       = state;
        next_timer = (timer != 0) ? timer - 1'b1 : '0;

        case (state)
            IDLE:
                if (start) begin
                    next       = BIAS;
                    next_timer = 9'(BIAS_WAIT - 1);
                end
            BIAS:
                if (timer == 0 && standby) begin
                    next = STANDBY;
                end else if (timer == 0) begin
                    next       = START;
                    next_timer = start_timer;
                end
            START:
                if (standby) begin
                    next = STANDBY;
                end else if (timer == 0 && search_due) begin
                    next = SEARCH;
                end else if (timer == 0) begin
                    next = RELEASE;
                end
            SEARCH:
                if (standby) begin
                    next = STANDBY;
                end else if (search_finished && search_fail) begin
                    next = HALT;
                end else if (search_finished) begin
                    next       = PAUSE;
                    next_timer = 9'(PAUSE_WAIT - 1);
                end
            // run stays low one cycle before the pump lead, so that refbuf's flop has reset the PFD
            PAUSE:
                if (standby)
                    next = STANDBY;
                else if (timer == 0)
                    next = RELEASE;
            RELEASE:
                if (standby)
                    next = STANDBY;
                else
                    next = ACTIVE;
            ACTIVE:
                if (standby)
                    next = STANDBY;
            STANDBY:
                if (!standby) begin
                    next       = START;
                    next_timer = start_timer;
                end
            default: ;
        endcase

        if (!start)
            next = IDLE;
    end

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            state       <= IDLE;
            timer       <= '0;
            calibrated  <= 1'b0;
            tank_en     <= 1'b0;
            div_en      <= 1'b0;
            out_en      <= 1'b0;
            ref_en      <= 1'b0;
            pump_en     <= 1'b0;
            preset      <= 1'b1;
            run         <= 1'b0;
            busy        <= 1'b0;
            searching   <= 1'b0;
            search_go   <= 1'b0;
            active      <= 1'b0;
            woken       <= 1'b0;
            clear_flags <= 1'b0;
        end else begin
            state       <= next;
            timer       <= next_timer;
            search_go   <= state != SEARCH && next == SEARCH;
            clear_flags <= state == IDLE && next == BIAS;

            if (next == IDLE)
                calibrated <= 1'b0;
            else if (state == SEARCH && search_finished && !search_fail)
                calibrated <= 1'b1;
            else if (state == START && next == RELEASE)
                calibrated <= 1'b1;

            // a release straight from standby keeps the band of the last lock
            if (state == STANDBY && next == START)
                woken <= 1'b1;
            else if (next == IDLE || next == SEARCH)
                woken <= 1'b0;

            tank_en   <= running;
            div_en    <= running;
            out_en    <= running;
            ref_en    <= running;
            run       <= next == SEARCH || next == RELEASE || next == ACTIVE;
            preset    <= next != ACTIVE;
            pump_en   <= next == RELEASE || next == ACTIVE || pump_lead;
            busy      <= (running && next != ACTIVE) || next == BIAS;
            searching <= next == SEARCH;
            active    <= next == ACTIVE;
        end
    end

endmodule
