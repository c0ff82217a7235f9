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
    localparam int SETTLE  = 5;      // cycles from a code to its counted ones
    localparam int COUNT   = 16;     // cycles of four decisions, 64 in all
    localparam int STEP    = SETTLE + COUNT + 1;

    // ------------------------------------------------------------------------
    // Step control
    // ------------------------------------------------------------------------
    // Each step settles, counts, and decides in its last cycle; the search
    // ends two cycles after its last decision, once the range flags are
    // valid and gathered into one. The counting and deciding flags are
    // registered a cycle ahead, as they fan out to every slicer's count.
    logic [2:0] bit_index;
    logic [4:0] cycle;
    logic       counting;
    logic       deciding;
    logic       finishing;
    logic       closing;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            finishing <= 1'b0;
            closing   <= 1'b0;
            counting  <= 1'b0;
            deciding  <= 1'b0;
            bit_index <= 3'd7;
            cycle     <= '0;
        end else if (start) begin
            busy      <= 1'b1;
            done      <= 1'b0;
            finishing <= 1'b0;
            closing   <= 1'b0;
            counting  <= 1'b0;
            deciding  <= 1'b0;
            bit_index <= 3'd7;
            cycle     <= '0;
        end else if (finishing) begin
            finishing <= 1'b0;
            closing   <= 1'b1;
        end else if (closing) begin
            busy      <= 1'b0;
            done      <= 1'b1;
            closing   <= 1'b0;
        end else if (deciding) begin
            cycle    <= '0;
            deciding <= 1'b0;
            if (bit_index == 3'd0)
                finishing <= 1'b1;
            else
                bit_index <= bit_index - 3'd1;
        end else if (busy) begin
            cycle    <= cycle + 5'd1;
            counting <= cycle >= 5'(SETTLE - 1) && cycle < 5'(STEP - 2);
            deciding <= cycle == 5'(STEP - 2);
        end
    end

    // ------------------------------------------------------------------------
    // Search, offset binary
    // ------------------------------------------------------------------------
    // Ones are counted a cycle after their decisions, so the count holds
    // the decisions of cycles SETTLE - 1 to STEP - 3.
    logic [7:0] result [SLICERS];
    logic [6:0] ones   [SLICERS];
    logic [2:0] seen   [SLICERS];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int s = 0; s < SLICERS; s++)
                seen[s] <= '0;
        end else begin
            for (int s = 0; s < SLICERS; s++)
                seen[s] <= 3'($countones(decisions[4*s +: 4]));
        end
    end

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
        end else if (deciding) begin
            for (int s = 0; s < SLICERS; s++) begin
                ones[s] <= '0;
                if (!(ones[s][6] || (ones[s][5] && ones[s][4:0] != '0)))
                    result[s][bit_index] <= 1'b0;
                if (bit_index != 3'd0)
                    result[s][bit_index - 3'd1] <= 1'b1;
            end
        end else if (counting) begin
            for (int s = 0; s < SLICERS; s++)
                ones[s] <= ones[s] + 7'(seen[s]);
        end
    end

    for (genvar s = 0; s < SLICERS; s++) begin : codes
        assign trial[8*s +: 8] = result[s] ^ 8'h80;
    end

    // The trim loads with done, from a result that holds until the next start
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            trim <= '0;
        else if (start)
            trim <= '0;
        else if (closing)
            for (int s = 0; s < SLICERS; s++)
                trim[8*s +: 8] <= result[s] ^ 8'h80;
    end

    // ------------------------------------------------------------------------
    // Range check
    // ------------------------------------------------------------------------
    // The error slicer needs room for L_ref on either side of its trim, the
    // data slicers for 2*L_ref/3 rounded up, (2L + 2)/3. The division runs
    // a bit a cycle and starts again after each quotient, as L_ref is a
    // register that changes long before a trim.
    logic [8:0] dividend;
    logic [1:0] remainder;
    logic [7:0] quotient;
    logic [3:0] position;
    logic [2:0] partial;
    logic [7:0] data_margin;
    logic [6:0] slicer_fail;

    assign partial = {remainder, dividend[8]};

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            dividend    <= '0;
            remainder   <= '0;
            quotient    <= '0;
            position    <= '0;
            data_margin <= '0;
        end else if (position == '0) begin
            dividend    <= {1'b0, level_reference, 1'b0} + 9'd2;
            remainder   <= '0;
            quotient    <= '0;
            position    <= 4'd9;
            data_margin <= quotient;
        end else begin
            dividend    <= dividend << 1;
            position    <= position - 4'd1;
            quotient    <= {quotient[6:0], partial >= 3'd3};
            remainder   <= partial >= 3'd3 ? 2'(partial - 3'd3) : partial[1:0];
        end
    end

    for (genvar s = 0; s < SLICERS; s++) begin : range
        localparam bit ERROR_SLICER = s == ERROR;

        logic [7:0] margin;
        logic [7:0] code;
        logic [1:0] upper;
        logic [1:0] lower;

        // The top two bits of a 9-bit sum differ when it leaves the 8-bit range
        assign margin = ERROR_SLICER ? {1'b0, level_reference} : data_margin;
        assign code   = result[s] ^ 8'h80;
        assign upper  = 2'((9'(signed'(code)) + signed'({1'b0, margin})) >>> 7);
        assign lower  = 2'((9'(signed'(code)) - signed'({1'b0, margin})) >>> 7);

        always_ff @(posedge clk or posedge rst) begin
            if (rst)
                slicer_fail[s] <= 1'b0;
            else
                slicer_fail[s] <= result[s] == 8'hFF || result[s] == 8'h00
                               || upper[1] != upper[0] || lower[1] != lower[0];
        end
    end

    logic any_fail;

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            any_fail <= 1'b0;
        else
            any_fail <= slicer_fail != '0;
    end

    assign cal_fail = done && any_fail;

endmodule
