// ============================================================================
// offset_trim.sv    Slicer offset trim by successive approximation
// ============================================================================
// Runs with every tap weight at 0, so each slicer sees only its own offset.
// A code is kept when more than half of its 64 decisions are ones.

module offset_trim (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic [27:0] decisions,
    input  logic [6:0]  level_reference,
    output logic        busy,
    output logic        done,
    output logic        cal_fail,
    output logic [55:0] trial,
    output logic [55:0] trim
);

    localparam int SLICERS = 7;
    localparam int ERROR   = 3;
    localparam int SETTLE  = 4;      // cycles from a code to its decisions
    localparam int COUNT   = 16;     // cycles of four decisions, 64 in all

    // ------------------------------------------------------------------------
    // Step control
    // ------------------------------------------------------------------------
    logic [2:0] bit_index;
    logic [4:0] cycle;
    logic       counting;
    logic       step_end;

    assign counting = busy && cycle >= 5'(SETTLE);
    assign step_end = busy && cycle == 5'(SETTLE + COUNT - 1);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            bit_index <= 3'd7;
            cycle     <= '0;
        end else if (start) begin
            busy      <= 1'b1;
            done      <= 1'b0;
            bit_index <= 3'd7;
            cycle     <= '0;
        end else if (step_end) begin
            cycle <= '0;
            if (bit_index == 3'd0) begin
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                bit_index <= bit_index - 3'd1;
            end
        end else if (busy) begin
            cycle <= cycle + 5'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Search, offset binary
    // ------------------------------------------------------------------------
    logic [7:0] result [SLICERS];
    logic [6:0] ones   [SLICERS];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int s = 0; s < SLICERS; s++) begin
                result[s] <= 8'h80;
                ones[s]   <= '0;
            end
        end else if (start) begin
            for (int s = 0; s < SLICERS; s++) begin
                result[s] <= 8'h80;
                ones[s]   <= '0;
            end
        end else if (step_end) begin
            for (int s = 0; s < SLICERS; s++) begin
                ones[s] <= '0;
                if (ones[s] + 7'($countones(decisions[4*s +: 4])) <= 7'd32)
                    result[s][bit_index] <= 1'b0;
                if (bit_index != 3'd0)
                    result[s][bit_index - 3'd1] <= 1'b1;
            end
        end else if (counting) begin
            for (int s = 0; s < SLICERS; s++)
                ones[s] <= ones[s] + 7'($countones(decisions[4*s +: 4]));
        end
    end

    always_comb begin
        for (int s = 0; s < SLICERS; s++) begin
            trial[8*s +: 8] = result[s] ^ 8'h80;
            trim[8*s +: 8]  = done ? result[s] ^ 8'h80 : 8'h00;
        end
    end

    // ------------------------------------------------------------------------
    // Range check
    // ------------------------------------------------------------------------
    // The error slicer needs room for L_ref on either side of its trim, the
    // data slicers for 2*L_ref/3, rounded up.
    logic [7:0]        data_margin;
    logic signed [9:0] value  [SLICERS];
    logic signed [9:0] margin [SLICERS];
    logic [6:0]        slicer_fail;

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            data_margin <= '0;
        else
            data_margin <= 8'((({7'b0, level_reference, 1'b0} + 16'd2) * 16'd171) >> 9);
    end

    always_comb begin
        for (int s = 0; s < SLICERS; s++) begin
            value[s]       = 10'(signed'(trim[8*s +: 8]));
            margin[s]      = (s == ERROR) ? signed'({3'b0, level_reference})
                                          : signed'({2'b0, data_margin});
            slicer_fail[s] = value[s] >= 10'sd127 || value[s] <= -10'sd128
                          || value[s] + margin[s] > 10'sd127
                          || value[s] - margin[s] < -10'sd128;
        end
    end

    assign cal_fail = done && slicer_fail != '0;

endmodule
