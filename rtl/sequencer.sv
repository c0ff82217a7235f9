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
    input  logic        main_settled,
    output logic [2:0]  state,
    output logic        running,
    output logic        trim_start,
    output logic        lms_init,
    output logic        lms_enable,
    output logic        lms_hand_over,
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
    // Counters load in the first cycle of a state, from its own limit,
    // chosen by one-hot copies of the state.
    logic        in_reset;
    logic        in_bias;
    logic        in_trim;
    logic        in_adapt;
    logic        in_check;
    logic        counted;
    logic        entered;
    logic [23:0] load_value;
    logic        expired;
    logic        minimum_met;

    assign load_value = ({24{in_reset}} & {8'b0, reset_cycles}) | ({24{in_bias}}  & bias_cycles)
                      | ({24{in_trim}}  & trim_limit)            | ({24{in_adapt}} & adapt_limit)
                      | ({24{in_check}} & check_limit);

    sequencer_timer limit (
        .clk     (clk),
        .rst     (rst),
        .load    (entered),
        .value   (load_value),
        .expired (expired)
    );

    sequencer_timer minimum (
        .clk     (clk),
        .rst     (rst),
        .load    (entered),
        .value   (adapt_minimum),
        .expired (minimum_met)
    );

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------
    // Each way out of a state is an event of its own, decoded from the
    // one-hot copies, so that the flags of the next state do not wait for
    // its encoding. A state judges its time-out from its second cycle, once
    // its counter holds its own limit.
    logic trim_over;
    logic adapt_passed;
    logic check_passed;
    logic reset_end;
    logic bias_end;
    logic trim_end;
    logic trim_expired;
    logic adapt_end;
    logic adapt_expired;
    logic check_end;
    logic check_expired;
    logic leaving;

    assign entered       = !counted;
    assign trim_over     = trim_done && !trim_start;
    assign adapt_passed  = counted && minimum_met && main_settled && checker_clean && !checker_clear;
    assign check_passed  = counted && checker_clean && !checker_clear;

    assign reset_end     = in_reset && counted && expired;
    assign bias_end      = in_bias  && counted && expired;
    assign trim_end      = in_trim  && trim_over;
    assign trim_expired  = in_trim  && !trim_over && counted && expired;
    assign adapt_end     = in_adapt && adapt_passed;
    assign adapt_expired = in_adapt && !adapt_passed && counted && expired;
    assign check_end     = in_check && check_passed;
    assign check_expired = in_check && !check_passed && counted && expired;

    assign leaving = reset_end || bias_end || trim_end || trim_expired || adapt_end
                  || adapt_expired || check_end || check_expired;

    logic [2:0] next;

    always_comb begin
        next = state;
        if (reset_end)
            next = auto_start ? BIAS : IDLE;
        if (bias_end)
            next = TRIM;
        if (trim_end)
            next = trim_fail ? HALT : ADAPT;
        if (adapt_end)
            next = CHECK;
        if (check_end)
            next = RUN;
        if (trim_expired || adapt_expired || check_expired)
            next = HALT;
        if (restart)
            next = RESET;
    end

    // ------------------------------------------------------------------------
    // States and flags
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state         <= RESET;
            in_reset      <= 1'b1;
            in_bias       <= 1'b0;
            in_trim       <= 1'b0;
            in_adapt      <= 1'b0;
            in_check      <= 1'b0;
            running       <= 1'b0;
            counted       <= 1'b0;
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
            lms_hand_over <= 1'b0;
        end else begin
            state         <= next;
            in_reset      <= restart || (in_reset && !reset_end);
            in_bias       <= !restart && ((reset_end && auto_start) || (in_bias && !bias_end));
            in_trim       <= !restart && (bias_end || (in_trim && !trim_end && !trim_expired));
            in_adapt      <= !restart && ((trim_end && !trim_fail) || (in_adapt && !adapt_end && !adapt_expired));
            in_check      <= !restart && (adapt_end || (in_check && !check_end && !check_expired));
            running       <= !restart && (check_end || running);
            trimming      <= !restart && (bias_end || (in_trim && !trim_end && !trim_expired));
            // The loop adapts in adapt alone and hands over its weights as
            // adapt ends; check and run hold them.
            lms_enable    <= !restart && ((trim_end && !trim_fail) || (in_adapt && !adapt_end && !adapt_expired));
            lms_hand_over <= !restart && adapt_end;
            counted       <= !leaving && !restart;
            trim_start    <= !restart && bias_end;
            lms_init      <= !restart && trim_end && !trim_fail;
            checker_clear <= !restart && ((trim_end && !trim_fail) || adapt_end);
            if (restart) begin
                taps_on       <= 1'b0;
                cal_fail      <= 1'b0;
                trim_timeout  <= 1'b0;
                lms_timeout   <= 1'b0;
                check_timeout <= 1'b0;
                done          <= '0;
            end else begin
                if (reset_end)
                    done[0] <= 1'b1;
                if (bias_end)
                    done[1] <= 1'b1;
                if (trim_end || trim_expired) begin
                    done[2]      <= trim_end && !trim_fail;
                    cal_fail     <= trim_done && (trim_expired || trim_fail);
                    trim_timeout <= !trim_done;
                    taps_on      <= trim_end && !trim_fail;
                end
                if (adapt_end || adapt_expired) begin
                    done[3]     <= adapt_end;
                    lms_timeout <= adapt_expired;
                end
                if (check_end || check_expired) begin
                    done[4]       <= check_end;
                    check_timeout <= check_expired;
                end
            end
        end
    end

endmodule

// The timer stays in this file, as the benches build from one file a module
/* verilator lint_off DECLFILENAME */

// ============================================================================
// sequencer_timer    Down-counter of one time-out in bytes
// ============================================================================
// The lowest byte runs down every cycle and borrows from the bytes above,
// which take the borrow a cycle later, so that no carry runs the full
// width. The count still falls by one a cycle, and expired is set in the
// cycle after the count reads 1 or 0.

module sequencer_timer (
    input  logic        clk,
    input  logic        rst,
    input  logic        load,
    input  logic [23:0] value,
    output logic        expired
);

    logic [7:0] part [3];
    logic [1:0] borrow;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            borrow  <= '0;
            expired <= 1'b0;
            for (int b = 0; b < 3; b++)
                part[b] <= '0;
        end else if (load) begin
            borrow  <= '0;
            expired <= 1'b0;
            for (int b = 0; b < 3; b++)
                part[b] <= value[8*b +: 8];
        end else begin
            borrow[0] <= 1'b0;
            if (part[0] != '0) begin
                part[0] <= part[0] - 8'd1;
            end else if (part[1] != '0 || part[2] != '0) begin
                part[0]   <= 8'hFF;
                borrow[0] <= 1'b1;
            end
            part[1]   <= part[1] - 8'(borrow[0]);
            borrow[1] <= borrow[0] && part[1] == '0;
            part[2]   <= part[2] - 8'(borrow[1]);
            expired   <= part[0][7:1] == '0 && part[1] == '0 && part[2] == '0 && borrow == '0;
        end
    end

endmodule

/* verilator lint_on DECLFILENAME */
