// ============================================================================
// sequencer.sv    Bring-up sequence with time-outs
// ============================================================================
// Each state loads its own time-out into a down-counter on entry; a limit
// written while its state runs applies from the next entry.

module sequencer (
    input  logic        clk,
    input  logic        rst,
    input  logic        auto_start,
    input  logic        restart,
    input  logic [15:0] reset_cycles,
    input  logic [23:0] bias_cycles,
    input  logic [23:0] trim_limit,
    input  logic [23:0] adapt_minimum,
    input  logic [23:0] adapt_limit,
    input  logic [23:0] check_limit,
    input  logic        trim_done,
    input  logic        trim_fail,
    input  logic        checker_clean,
    output logic [2:0]  state,
    output logic        trim_start,
    output logic        lms_init,
    output logic        lms_enable,
    output logic        checker_clear,
    output logic        taps_on,
    output logic        trimming,
    output logic        cal_fail,
    output logic        trim_timeout,
    output logic        lms_timeout,
    output logic        check_timeout,
    output logic [4:0]  done
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] BIAS  = 3'd1;
    localparam logic [2:0] TRIM  = 3'd2;
    localparam logic [2:0] ADAPT = 3'd3;
    localparam logic [2:0] CHECK = 3'd4;
    localparam logic [2:0] RUN   = 3'd5;
    localparam logic [2:0] HALT  = 3'd6;
    localparam logic [2:0] IDLE  = 3'd7;

    // ------------------------------------------------------------------------
    // Time-out counters
    // ------------------------------------------------------------------------
    // A count is a low byte that runs down every cycle and a high part that
    // steps once the byte is empty, so that no carry runs the full width.
    // Counters load in the first cycle of a state, from its own limit.
    logic        entered;
    logic [23:0] load_value;
    logic [7:0]  remaining_low;
    logic [15:0] remaining_high;
    logic [7:0]  minimum_low;
    logic [15:0] minimum_high;
    logic        expired;
    logic        minimum_met;

    always_comb begin
        case (state)
            RESET:   load_value = {8'b0, reset_cycles};
            BIAS:    load_value = bias_cycles;
            TRIM:    load_value = trim_limit;
            ADAPT:   load_value = adapt_limit;
            CHECK:   load_value = check_limit;
            default: load_value = '0;
        endcase
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            remaining_low  <= '0;
            remaining_high <= '0;
            minimum_low    <= '0;
            minimum_high   <= '0;
            expired        <= 1'b0;
            minimum_met    <= 1'b0;
        end else if (entered) begin
            {remaining_high, remaining_low} <= load_value;
            {minimum_high, minimum_low}     <= adapt_minimum;
            expired     <= 1'b0;
            minimum_met <= 1'b0;
        end else begin
            if (remaining_low != '0) begin
                remaining_low <= remaining_low - 8'd1;
            end else if (remaining_high != '0) begin
                remaining_low  <= 8'hFF;
                remaining_high <= remaining_high - 16'd1;
            end
            if (minimum_low != '0) begin
                minimum_low <= minimum_low - 8'd1;
            end else if (minimum_high != '0) begin
                minimum_low  <= 8'hFF;
                minimum_high <= minimum_high - 16'd1;
            end
            expired     <= remaining_high == '0 && remaining_low[7:1] == '0;
            minimum_met <= minimum_high == '0 && minimum_low[7:1] == '0;
        end
    end

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    logic [2:0] next;
    logic       counted;

    // A state judges its time-out from its second cycle, once its counter
    // holds its own limit.
    assign counted = !entered;

    always_comb begin
        next = state;
        case (state)
            RESET:   if (counted && expired)             next = auto_start ? BIAS : IDLE;
            BIAS:    if (counted && expired)             next = TRIM;
            TRIM:    if (trim_done && !trim_start)       next = trim_fail ? HALT : ADAPT;
                     else if (counted && expired)        next = HALT;
            ADAPT:   if (counted && minimum_met && checker_clean && !checker_clear)
                                                         next = CHECK;
                     else if (counted && expired)        next = HALT;
            CHECK:   if (counted && checker_clean && !checker_clear)
                                                         next = RUN;
                     else if (counted && expired)        next = HALT;
            default: ;
        endcase
        if (restart)
            next = RESET;
    end

    // Flags of the state are registered from the next one, to keep the
    // state decode off the paths that they enable.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state         <= RESET;
            entered       <= 1'b1;
            trim_start    <= 1'b0;
            lms_init      <= 1'b0;
            checker_clear <= 1'b0;
            taps_on       <= 1'b0;
            cal_fail      <= 1'b0;
            trim_timeout  <= 1'b0;
            lms_timeout   <= 1'b0;
            check_timeout <= 1'b0;
            done          <= '0;
            trimming      <= 1'b0;
            lms_enable    <= 1'b0;
        end else begin
            state         <= next;
            trimming      <= next == TRIM;
            lms_enable    <= next == ADAPT || next == CHECK || next == RUN;
            entered       <= next != state || restart;
            trim_start    <= (next != state || restart) && next == TRIM;
            lms_init      <= (next != state || restart) && next == ADAPT;
            checker_clear <= (next != state || restart) && (next == ADAPT || next == CHECK);
            if (restart) begin
                taps_on       <= 1'b0;
                cal_fail      <= 1'b0;
                trim_timeout  <= 1'b0;
                lms_timeout   <= 1'b0;
                check_timeout <= 1'b0;
                done          <= '0;
            end else if (next != state) begin
                case (state)
                    RESET:   done[0] <= 1'b1;
                    BIAS:    done[1] <= 1'b1;
                    TRIM:    begin
                                 done[2]      <= next == ADAPT;
                                 cal_fail     <= next == HALT && trim_done;
                                 trim_timeout <= next == HALT && !trim_done;
                                 taps_on      <= next == ADAPT;
                             end
                    ADAPT:   begin
                                 done[3]     <= next == CHECK;
                                 lms_timeout <= next == HALT;
                             end
                    CHECK:   begin
                                 done[4]       <= next == RUN;
                                 check_timeout <= next == HALT;
                             end
                    default: ;
                endcase
            end
        end
    end

endmodule
