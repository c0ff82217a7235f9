// ============================================================================
// rx_word.sv    2:1 word assembly and Gray decode
// ============================================================================
// Demux bit 4*slicer + sample, slicers even low, mid, high, error, then odd
// low, mid, high; even sample k precedes odd sample k by one symbol.

module rx_word (
    input  logic        clk,
    input  logic        rst,
    input  logic [27:0] decisions,
    output logic [15:0] levels,
    output logic [31:0] word,
    output logic        word_valid
);

    // ------------------------------------------------------------------------
    // Symbol levels and Gray map
    // ------------------------------------------------------------------------
    // A bubble takes its count of ones, the nearest level for one wrong slicer.
    logic [15:0] bits;

    for (genvar m = 0; m < 8; m++) begin : symbols
        localparam int BASE   = 16 * (m % 2);
        localparam int SAMPLE = m / 2;

        assign levels[15 - 2*m -: 2] = {1'b0, decisions[BASE + SAMPLE]}
                                     + {1'b0, decisions[BASE + 4 + SAMPLE]}
                                     + {1'b0, decisions[BASE + 8 + SAMPLE]};
        assign bits[15 - 2*m -: 2]   = {levels[15 - 2*m], levels[15 - 2*m] ^ levels[14 - 2*m]};
    end

    // ------------------------------------------------------------------------
    // Two cycles a word
    // ------------------------------------------------------------------------
    logic        second;
    logic [15:0] first_half;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            second     <= 1'b0;
            first_half <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            second     <= ~second;
            word_valid <= second;
            if (second)
                word <= {first_half, bits};
            else
                first_half <= bits;
        end
    end

endmodule
