// ============================================================================
// sequencer.sv    Bring-up sequence with time-outs
// ============================================================================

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

    logic [23:0] count;
    logic [23:0] count_next;

    assign count_next = (count == '1) ? count : count + 24'd1;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state         <= RESET;
            count         <= '0;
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
            trim_start    <= 1'b0;
            lms_init      <= 1'b0;
            checker_clear <= 1'b0;
            count         <= count_next;
            if (restart) begin
                state         <= RESET;
                count         <= '0;
                taps_on       <= 1'b0;
                cal_fail      <= 1'b0;
                trim_timeout  <= 1'b0;
                lms_timeout   <= 1'b0;
                check_timeout <= 1'b0;
                done          <= '0;
            end else begin
                case (state)
                    RESET:
                        if (count >= {8'b0, reset_cycles}) begin
                            done[0] <= 1'b1;
                            state   <= auto_start ? BIAS : IDLE;
                            count   <= '0;
                        end
                    BIAS:
                        if (count >= bias_cycles) begin
                            done[1]    <= 1'b1;
                            state      <= TRIM;
                            count      <= '0;
                            trim_start <= 1'b1;
                        end
                    TRIM:
                        if (trim_done && !trim_start) begin
                            if (trim_fail) begin
                                cal_fail <= 1'b1;
                                state    <= HALT;
                            end else begin
                                done[2]       <= 1'b1;
                                state         <= ADAPT;
                                lms_init      <= 1'b1;
                                checker_clear <= 1'b1;
                                taps_on       <= 1'b1;
                            end
                            count <= '0;
                        end else if (count >= trim_limit) begin
                            trim_timeout <= 1'b1;
                            state        <= HALT;
                        end
                    ADAPT:
                        if (count >= adapt_minimum && checker_clean && !checker_clear) begin
                            done[3]       <= 1'b1;
                            state         <= CHECK;
                            count         <= '0;
                            checker_clear <= 1'b1;
                        end else if (count >= adapt_limit) begin
                            lms_timeout <= 1'b1;
                            state       <= HALT;
                        end
                    CHECK:
                        if (checker_clean && !checker_clear) begin
                            done[4] <= 1'b1;
                            state   <= RUN;
                            count   <= '0;
                        end else if (count >= check_limit) begin
                            check_timeout <= 1'b1;
                            state         <= HALT;
                        end
                    default: ;
                endcase
            end
        end
    end

    assign trimming   = state == TRIM;
    assign lms_enable = state == ADAPT || state == CHECK || state == RUN;

endmodule
