// ============================================================================
// regs.sv    Control and status registers
// ============================================================================

module regs (
    input  logic        clk,
    input  logic        rst,
    input  logic [5:0]  address,
    input  logic [31:0] write_data,
    input  logic        write_enable,
    output logic [31:0] read_data,

    output logic        auto_start,
    output logic        long_sequence,
    output logic        freeze,
    output logic        loopback,
    output logic        restart,
    output logic [6:0]  level_reference,
    output logic [7:0]  weight_step,
    output logic [7:0]  main_step,
    output logic [3:0]  level_step,
    output logic [15:0] window_cycles,
    output logic [5:0]  start_main,
    output logic [2:0]  main_tap,
    output logic [5:0]  main_target,
    output logic [15:0] reset_cycles,
    output logic [23:0] bias_cycles,
    output logic [23:0] trim_limit,
    output logic [23:0] adapt_minimum,
    output logic [23:0] adapt_limit,
    output logic [23:0] check_limit,
    output logic [15:0] check_words,

    input  logic [15:0] status,
    input  logic [29:0] weights,
    input  logic [55:0] codes,
    input  logic [55:0] trims,
    input  logic [15:0] level_high,
    input  logic [15:0] level_low,
    input  logic [11:0] main_range,
    input  logic [31:0] checked_words,
    input  logic [31:0] error_words,
    input  logic [31:0] error_bits,
    input  logic [31:0] pattern,
    input  logic [15:0] clean_run
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------
    localparam logic [5:0] CONTROL         = 6'h00;
    localparam logic [5:0] STATUS          = 6'h01;
    localparam logic [5:0] LEVEL_REFERENCE = 6'h02;
    localparam logic [5:0] STEPS           = 6'h03;
    localparam logic [5:0] WINDOW          = 6'h04;
    localparam logic [5:0] START_MAIN      = 6'h05;
    localparam logic [5:0] RESET_CYCLES    = 6'h06;
    localparam logic [5:0] BIAS_CYCLES     = 6'h07;
    localparam logic [5:0] TRIM_LIMIT      = 6'h08;
    localparam logic [5:0] ADAPT_MINIMUM   = 6'h09;
    localparam logic [5:0] ADAPT_LIMIT     = 6'h0A;
    localparam logic [5:0] CHECK_LIMIT     = 6'h0B;
    localparam logic [5:0] CHECK_WORDS     = 6'h0C;
    localparam logic [5:0] SCRATCH         = 6'h0D;
    localparam logic [5:0] MAIN_TAP        = 6'h0E;
    localparam logic [5:0] WEIGHT_BASE     = 6'h10;
    localparam logic [5:0] CODE_BASE       = 6'h18;
    localparam logic [5:0] TRIM_BASE       = 6'h20;
    localparam logic [5:0] LEVEL_HIGH      = 6'h28;
    localparam logic [5:0] LEVEL_LOW       = 6'h29;
    localparam logic [5:0] MAIN_RANGE      = 6'h2A;
    localparam logic [5:0] CHECKED_WORDS   = 6'h2B;
    localparam logic [5:0] ERROR_WORDS     = 6'h2C;
    localparam logic [5:0] ERROR_BITS      = 6'h2D;
    localparam logic [5:0] PATTERN         = 6'h2E;
    localparam logic [5:0] CLEAN_RUN       = 6'h2F;

    logic [31:0] scratch;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            auto_start      <= 1'b1;
            long_sequence   <= 1'b0;
            freeze          <= 1'b0;
            loopback        <= 1'b0;
            restart         <= 1'b0;
            level_reference <= 7'd45;
            weight_step     <= 8'd16;
            main_step       <= 8'd2;
            level_step      <= 4'd2;
            window_cycles   <= 16'd64;
            start_main      <= 6'd16;
            main_tap        <= 3'd1;
            main_target     <= 6'd0;
            reset_cycles    <= 16'd16;
            bias_cycles     <= 24'd2500;
            trim_limit      <= 24'd4096;
            adapt_minimum   <= 24'd8192;
            adapt_limit     <= 24'd262143;
            check_limit     <= 24'd16384;
            check_words     <= 16'd256;
            scratch         <= '0;
        end else begin
            restart <= 1'b0;
            if (write_enable)
                case (address)
                    CONTROL: begin
                        auto_start    <= write_data[0];
                        long_sequence <= write_data[1];
                        freeze        <= write_data[2];
                        loopback      <= write_data[3];
                        restart       <= write_data[4];
                    end
                    // The target is write only, because a read of it put the
                    // read path past the slow corner's setup time (note 99)
                    LEVEL_REFERENCE: begin
                        level_reference <= write_data[6:0];
                        main_target     <= write_data[13:8];
                    end
                    STEPS: begin
                        weight_step <= write_data[7:0];
                        main_step   <= write_data[15:8];
                        level_step  <= write_data[19:16];
                    end
                    WINDOW:          window_cycles <= write_data[15:0];
                    START_MAIN:      start_main    <= write_data[5:0];
                    RESET_CYCLES:    reset_cycles  <= write_data[15:0];
                    BIAS_CYCLES:     bias_cycles   <= write_data[23:0];
                    TRIM_LIMIT:      trim_limit    <= write_data[23:0];
                    ADAPT_MINIMUM:   adapt_minimum <= write_data[23:0];
                    ADAPT_LIMIT:     adapt_limit   <= write_data[23:0];
                    CHECK_LIMIT:     check_limit   <= write_data[23:0];
                    CHECK_WORDS:     check_words   <= write_data[15:0];
                    SCRATCH:         scratch       <= write_data;
                    // Only taps 1 and 2 have a cursor map; other values are ignored
                    MAIN_TAP:        if (write_data[2:0] == 3'd1 || write_data[2:0] == 3'd2)
                                         main_tap <= write_data[2:0];
                    default: ;
                endcase
        end
    end

    // ------------------------------------------------------------------------
    // Reads, one cycle after the address
    // ------------------------------------------------------------------------
    // A signed field is read with its sign apart, which fills the upper bits
    // after the register, so that no field's sign bit drives the whole word.
    // Spans that a sign fills: bits 31 to 16, 15 to 8 and 7 to 6
    localparam logic [2:0] WEIGHT_FILL = 3'b111;
    localparam logic [2:0] BYTE_FILL   = 3'b110;
    localparam logic [2:0] LEVEL_FILL  = 3'b100;

    logic [31:0] selected;
    logic        sign;
    logic [2:0]  fill;

    // Fields of the weight, code and trim arrays, by the address's low bits
    logic [47:0] weight_fields;
    logic [63:0] code_bytes;
    logic [63:0] trim_bytes;
    logic [5:0]  weight_field;
    logic [7:0]  code_byte;
    logic [7:0]  trim_byte;

    assign weight_fields = {18'b0, weights};
    assign code_bytes    = {8'b0, codes};
    assign trim_bytes    = {8'b0, trims};
    assign weight_field  = weight_fields[6*address[2:0] +: 6];
    assign code_byte     = code_bytes[8*address[2:0] +: 8];
    assign trim_byte     = trim_bytes[8*address[2:0] +: 8];

    always_comb begin
        sign = 1'b0;
        fill = '0;
        case (address)
            CONTROL:           selected = {28'b0, loopback, freeze, long_sequence, auto_start};
            STATUS:            selected = {16'b0, status};
            LEVEL_REFERENCE:   selected = {25'b0, level_reference};
            STEPS:             selected = {12'b0, level_step, main_step, weight_step};
            WINDOW:            selected = {16'b0, window_cycles};
            START_MAIN:        begin selected = {26'b0, start_main};     sign = start_main[5];     fill = WEIGHT_FILL; end
            RESET_CYCLES:      selected = {16'b0, reset_cycles};
            BIAS_CYCLES:       selected = {8'b0, bias_cycles};
            TRIM_LIMIT:        selected = {8'b0, trim_limit};
            ADAPT_MINIMUM:     selected = {8'b0, adapt_minimum};
            ADAPT_LIMIT:       selected = {8'b0, adapt_limit};
            CHECK_LIMIT:       selected = {8'b0, check_limit};
            CHECK_WORDS:       selected = {16'b0, check_words};
            SCRATCH:           selected = scratch;
            MAIN_TAP:          selected = {29'b0, main_tap};
            WEIGHT_BASE,     WEIGHT_BASE + 1, WEIGHT_BASE + 2, WEIGHT_BASE + 3,
            WEIGHT_BASE + 4:
                begin selected = {26'b0, weight_field}; sign = weight_field[5]; fill = WEIGHT_FILL; end
            CODE_BASE,       CODE_BASE + 1,   CODE_BASE + 2,   CODE_BASE + 3,
            CODE_BASE + 4,   CODE_BASE + 5,   CODE_BASE + 6:
                begin selected = {24'b0, code_byte};    sign = code_byte[7];    fill = BYTE_FILL;   end
            TRIM_BASE,       TRIM_BASE + 1,   TRIM_BASE + 2,   TRIM_BASE + 3,
            TRIM_BASE + 4,   TRIM_BASE + 5,   TRIM_BASE + 6:
                begin selected = {24'b0, trim_byte};    sign = trim_byte[7];    fill = BYTE_FILL;   end
            LEVEL_HIGH:        begin selected = {16'b0, level_high};     sign = level_high[15];    fill = LEVEL_FILL;  end
            LEVEL_LOW:         begin selected = {16'b0, level_low};      sign = level_low[15];     fill = LEVEL_FILL;  end
            MAIN_RANGE:        selected = {{10{main_range[11]}}, main_range[11:6], {10{main_range[5]}}, main_range[5:0]};
            CHECKED_WORDS:     selected = checked_words;
            ERROR_WORDS:       selected = error_words;
            ERROR_BITS:        selected = error_bits;
            PATTERN:           selected = pattern;
            CLEAN_RUN:         selected = {16'b0, clean_run};
            default:           selected = '0;
        endcase
    end

    // Each span of upper bits takes its own registered fill, so that no
    // register drives the whole word on its way to the pins.
    logic [31:0] read_value;
    logic        fill_upper;
    logic        fill_middle;
    logic        fill_lower;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            read_value  <= '0;
            fill_upper  <= 1'b0;
            fill_middle <= 1'b0;
            fill_lower  <= 1'b0;
        end else begin
            read_value  <= selected;
            fill_upper  <= sign && fill[2];
            fill_middle <= sign && fill[1];
            fill_lower  <= sign && fill[0];
        end
    end

    assign read_data = read_value | {{16{fill_upper}}, {8{fill_middle}}, {2{fill_lower}}, 6'b0};

endmodule
