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
    logic [23:0] remaining;
    logic [23:0] minimum_left;
    logic        expired;
    logic        minimum_met;
    logic        load;
    logic [23:0] load_value;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            remaining    <= '0;
            minimum_left <= '0;
            expired      <= 1'b0;
            minimum_met  <= 1'b0;
        end else if (load) begin
            remaining    <= load_value;
            minimum_left <= adapt_minimum;
            expired      <= 1'b0;
            minimum_met  <= 1'b0;
        end else begin
            if (remaining != '0)
                remaining <= remaining - 24'd1;
            if (minimum_left != '0)
                minimum_left <= minimum_left - 24'd1;
            expired     <= remaining[23:1] == '0;
            minimum_met <= minimum_left[23:1] == '0;
        end
    end

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    logic [2:0] next;

    always_comb begin
        next = state;
        case (state)
            RESET:   if (expired)                        next = auto_start ? BIAS : IDLE;
            BIAS:    if (expired)                        next = TRIM;
            TRIM:    if (trim_done && !trim_start)       next = trim_fail ? HALT : ADAPT;
                     else if (expired)                   next = HALT;
            ADAPT:   if (minimum_met && checker_clean && !checker_clear)
                                                         next = CHECK;
                     else if (expired)                   next = HALT;
            CHECK:   if (checker_clean && !checker_clear) next = RUN;
                     else if (expired)                   next = HALT;
            default: ;
        endcase
        if (restart)
            next = RESET;
    end

    assign load = next != state || restart;

    always_comb begin
        case (next)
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
            state         <= RESET;
            trim_start    <= 1'b0;
            lms_init      <= 1'b0;
            checker_clear <= 1'b0;
            taps_on       <= 1'b0;
            cal_fail      <= 1'b0;
            trim_timeout  <= 1'b0;
            lms_timeout   <= 1'b0;
            check_timeout <= 1'b0;
            done          <= '0;
        end else begin
            state         <= next;
            trim_start    <= load && next == TRIM;
            lms_init      <= load && next == ADAPT;
            checker_clear <= load && (next == ADAPT || next == CHECK);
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

    assign trimming   = state == TRIM;
    assign lms_enable = state == ADAPT || state == CHECK || state == RUN;

endmodule
