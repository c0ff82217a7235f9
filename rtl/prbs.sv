// ============================================================================
// prbs.sv    PRBS7 and PRBS15 generator and checker
// ============================================================================
// Bits run from word[31] to word[0] in time. In the 47-bit stream of 15 bits
// of history above a word, the bit j steps before bit i sits at i + j, so
// PRBS15 is s[i] = s[i+15] ^ s[i+14] and PRBS7 is s[i] = s[i+7] ^ s[i+6].

module prbs (
    input  logic        clk,
    input  logic        rst,
    input  logic        long_sequence,
    input  logic        loopback,
    input  logic [31:0] word,
    input  logic        word_valid,
    input  logic        clear,
    input  logic [15:0] window_words,
    output logic [31:0] pattern,
    output logic        lock,
    output logic        clean,
    output logic [31:0] checked_words,
    output logic [31:0] error_words,
    output logic [31:0] error_bits,
    output logic [15:0] clean_run
);

    localparam int LOCK_WORDS = 8;
    localparam int LOSE_WORDS = 4;

    // ------------------------------------------------------------------------
    // Generator
    // ------------------------------------------------------------------------
    // A word is built in chunks no longer than the polynomial's shorter tap,
    // so that each chunk depends only on bits already known.
    logic [14:0] generator_history;
    logic [13:0] long_a;
    logic [13:0] long_b;
    logic [3:0]  long_c;
    logic [5:0]  short_a;
    logic [5:0]  short_b;
    logic [5:0]  short_c;
    logic [5:0]  short_d;
    logic [5:0]  short_e;
    logic [1:0]  short_f;
    logic        pattern_valid;

    assign long_a  = generator_history[14:1] ^ generator_history[13:0];
    assign long_b  = {generator_history[0], long_a[13:1]} ^ long_a;
    assign long_c  = {long_a[0], long_b[13:11]} ^ long_b[13:10];

    assign short_a = generator_history[6:1] ^ generator_history[5:0];
    assign short_b = {generator_history[0], short_a[5:1]} ^ short_a;
    assign short_c = {short_a[0], short_b[5:1]} ^ short_b;
    assign short_d = {short_b[0], short_c[5:1]} ^ short_c;
    assign short_e = {short_c[0], short_d[5:1]} ^ short_d;
    assign short_f = {short_d[0], short_e[5]} ^ short_e[5:4];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            generator_history <= '1;
            pattern           <= '0;
            pattern_valid     <= 1'b0;
        end else begin
            pattern_valid <= word_valid;
            if (word_valid && long_sequence) begin
                generator_history <= {long_b[10:0], long_c};
                pattern           <= {long_a, long_b, long_c};
            end else if (word_valid) begin
                generator_history <= {short_c[0], short_d, short_e, short_f};
                pattern           <= {short_a, short_b, short_c, short_d, short_e, short_f};
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checker, stage 1: the word checked
    // ------------------------------------------------------------------------
    logic [31:0] checked;
    logic        checked_valid;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            checked       <= '0;
            checked_valid <= 1'b0;
        end else begin
            checked       <= loopback ? pattern : word;
            checked_valid <= loopback ? pattern_valid : word_valid;
        end
    end

    // ------------------------------------------------------------------------
    // Checker, stage 2: errors against the received history
    // ------------------------------------------------------------------------
    logic [14:0] history;
    logic [46:6] stream;
    logic [31:0] predicted;
    logic [3:0]  present;

    assign stream    = {history, checked[31:6]};
    assign predicted = long_sequence ? stream[46:15] ^ stream[45:14] : stream[38:7] ^ stream[37:6];

    // Gray pairs 00, 01, 11, 10 are levels 0 to 3; bit 2m of each term
    // holds symbol m's pair.
    localparam logic [31:0] PAIRS = 32'h5555_5555;

    logic [31:0] first;
    logic [31:0] second;

    assign first  = checked >> 1;
    assign second = checked;

    assign present = {|( first & ~second & PAIRS), |( first &  second & PAIRS),
                      |(~first &  second & PAIRS), |(~first & ~second & PAIRS)};

    logic [31:0] mismatch;
    logic        zero_word;
    logic [3:0]  word_levels;
    logic        stage_valid;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            history     <= '0;
            mismatch    <= '0;
            zero_word   <= 1'b0;
            word_levels <= '0;
            stage_valid <= 1'b0;
        end else begin
            stage_valid <= checked_valid;
            if (checked_valid) begin
                history     <= checked[14:0];
                mismatch    <= predicted ^ checked;
                zero_word   <= checked == '0;
                word_levels <= present;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checker, stage 3: word verdict and bit counts
    // ------------------------------------------------------------------------
    // An all-zero word satisfies both recurrences, so it counts as an error
    // word, and lock needs all four levels: a stuck input never locks.
    logic       good;
    logic       verdict_valid;
    logic [3:0] verdict_levels;
    logic [2:0] count_part [8];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            good           <= 1'b0;
            verdict_valid  <= 1'b0;
            verdict_levels <= '0;
            for (int q = 0; q < 8; q++)
                count_part[q] <= '0;
        end else begin
            good           <= mismatch == '0 && !zero_word;
            verdict_valid  <= stage_valid;
            verdict_levels <= word_levels;
            for (int q = 0; q < 8; q++)
                count_part[q] <= (stage_valid && lock) ? 3'($countones(mismatch[4*q +: 4])) : 3'd0;
        end
    end

    // ------------------------------------------------------------------------
    // Checker, stage 4: lock and counts
    // ------------------------------------------------------------------------
    logic [3:0] run;
    logic [7:0] clean_low;
    logic [7:0] clean_high;
    logic       clean_carry;
    logic       clean_top;
    logic [3:0] hunt_levels;
    logic [3:0] clean_levels;
    logic [2:0] bad_run;
    logic       count_word;
    logic       count_error;

    // The clean run counts in two bytes, the upper a cycle behind the
    // lower's carry, and stops at all ones.
    assign clean_top = clean_high == 8'hFF || (clean_high == 8'hFE && clean_carry);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            lock         <= 1'b0;
            run          <= '0;
            hunt_levels  <= '0;
            clean_levels <= '0;
            bad_run      <= '0;
            clean_low    <= '0;
            clean_high   <= '0;
            clean_carry  <= 1'b0;
            count_word   <= 1'b0;
            count_error  <= 1'b0;
        end else begin
            count_word  <= verdict_valid && lock && !clear;
            count_error <= verdict_valid && lock && !clear && !good;
            clean_high  <= clean_high + 8'(clean_carry);
            clean_carry <= 1'b0;
            if (clear) begin
                clean_low    <= '0;
                clean_high   <= '0;
                clean_levels <= '0;
            end else if (verdict_valid && !lock) begin
                if (good) begin
                    if (run != 4'(LOCK_WORDS))
                        run <= run + 4'd1;
                    hunt_levels <= hunt_levels | verdict_levels;
                    if (run >= 4'(LOCK_WORDS - 1) && (hunt_levels | verdict_levels) == 4'hF) begin
                        lock         <= 1'b1;
                        bad_run      <= '0;
                        clean_low    <= '0;
                        clean_high   <= '0;
                        clean_levels <= '0;
                    end
                end else begin
                    run         <= '0;
                    hunt_levels <= '0;
                end
            end else if (verdict_valid) begin
                if (good) begin
                    bad_run      <= '0;
                    clean_levels <= clean_levels | verdict_levels;
                    if (!(clean_top && clean_low == 8'hFF)) begin
                        clean_low   <= clean_low + 8'd1;
                        clean_carry <= clean_low == 8'hFF;
                    end
                end else begin
                    clean_low    <= '0;
                    clean_high   <= '0;
                    clean_levels <= '0;
                    bad_run      <= bad_run + 3'd1;
                    if (bad_run == 3'(LOSE_WORDS - 1)) begin
                        lock        <= 1'b0;
                        run         <= '0;
                        hunt_levels <= '0;
                    end
                end
            end
        end
    end

    assign clean_run = {clean_high, clean_low};

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            clean <= 1'b0;
        else
            clean <= !clear && lock && clean_run >= window_words && clean_levels == 4'hF;
    end

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------
    // Bit errors are summed over three stages first.
    logic [3:0] count_quad [4];
    logic [4:0] count_pair [2];
    logic [5:0] count_bits;
    logic       word_1;
    logic       word_2;
    logic       error_1;
    logic       error_2;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int q = 0; q < 4; q++)
                count_quad[q] <= '0;
            count_pair[0] <= '0;
            count_pair[1] <= '0;
            count_bits    <= '0;
            word_1        <= 1'b0;
            word_2        <= 1'b0;
            error_1       <= 1'b0;
            error_2       <= 1'b0;
        end else begin
            for (int q = 0; q < 4; q++)
                count_quad[q] <= {1'b0, count_part[2*q]} + {1'b0, count_part[2*q + 1]};
            count_pair[0] <= {1'b0, count_quad[0]} + {1'b0, count_quad[1]};
            count_pair[1] <= {1'b0, count_quad[2]} + {1'b0, count_quad[3]};
            count_bits    <= {1'b0, count_pair[0]} + {1'b0, count_pair[1]};
            word_1        <= count_word;
            word_2        <= word_1;
            error_1       <= count_error;
            error_2       <= error_1;
        end
    end

    prbs_counter words (
        .clk   (clk),
        .rst   (rst),
        .clear (clear),
        .step  ({5'b0, word_2}),
        .count (checked_words)
    );

    prbs_counter errors (
        .clk   (clk),
        .rst   (rst),
        .clear (clear),
        .step  ({5'b0, error_2}),
        .count (error_words)
    );

    prbs_counter bits (
        .clk   (clk),
        .rst   (rst),
        .clear (clear),
        .step  (count_bits),
        .count (error_bits)
    );

endmodule

// The counter stays in this file, as the benches build from one file a module
/* verilator lint_off DECLFILENAME */

// ============================================================================
// prbs_counter    Saturating 32-bit count in bytes
// ============================================================================
// Each byte carries into the next one cycle later, and the top byte stops
// at all ones, so a saturated count reads 0xFF000000 or more.

module prbs_counter (
    input  logic        clk,
    input  logic        rst,
    input  logic        clear,
    input  logic [5:0]  step,
    output logic [31:0] count
);

    logic [7:0] part  [4];
    logic [2:0] carry;
    logic [8:0] lowest;

    assign lowest = {1'b0, part[0]} + {3'b0, step};

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            carry <= '0;
            for (int b = 0; b < 4; b++)
                part[b] <= '0;
        end else if (clear) begin
            carry <= '0;
            for (int b = 0; b < 4; b++)
                part[b] <= '0;
        end else begin
            part[0]  <= lowest[7:0];
            carry[0] <= lowest[8];
            for (int b = 1; b < 3; b++) begin
                part[b]  <= part[b] + 8'(carry[b-1]);
                carry[b] <= carry[b-1] && part[b] == 8'hFF;
            end
            if (carry[2] && part[3] != 8'hFF)
                part[3] <= part[3] + 8'd1;
        end
    end

    assign count = {part[3], part[2], part[1], part[0]};

endmodule

/* verilator lint_on DECLFILENAME */
