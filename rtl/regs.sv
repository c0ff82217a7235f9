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
    output logic [7:0]  level_step,
    output logic [15:0] window_cycles,
    output logic [5:0]  start_main,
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
            level_step      <= 8'd32;
            window_cycles   <= 16'd64;
            start_main      <= 6'd16;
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
                    LEVEL_REFERENCE: level_reference <= write_data[6:0];
                    STEPS: begin
                        weight_step <= write_data[7:0];
                        main_step   <= write_data[15:8];
                        level_step  <= write_data[23:16];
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
                    default: ;
                endcase
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------
    always_comb begin
        read_data = '0;
        case (address)
            CONTROL:         read_data = {28'b0, loopback, freeze, long_sequence, auto_start};
            STATUS:          read_data = {16'b0, status};
            LEVEL_REFERENCE: read_data = {25'b0, level_reference};
            STEPS:           read_data = {8'b0, level_step, main_step, weight_step};
            WINDOW:          read_data = {16'b0, window_cycles};
            START_MAIN:      read_data = {{26{start_main[5]}}, start_main};
            RESET_CYCLES:    read_data = {16'b0, reset_cycles};
            BIAS_CYCLES:     read_data = {8'b0, bias_cycles};
            TRIM_LIMIT:      read_data = {8'b0, trim_limit};
            ADAPT_MINIMUM:   read_data = {8'b0, adapt_minimum};
            ADAPT_LIMIT:     read_data = {8'b0, adapt_limit};
            CHECK_LIMIT:     read_data = {8'b0, check_limit};
            CHECK_WORDS:     read_data = {16'b0, check_words};
            SCRATCH:         read_data = scratch;
            LEVEL_HIGH:      read_data = {{16{level_high[15]}}, level_high};
            LEVEL_LOW:       read_data = {{16{level_low[15]}}, level_low};
            MAIN_RANGE:      read_data = {{10{main_range[11]}}, main_range[11:6], {10{main_range[5]}}, main_range[5:0]};
            CHECKED_WORDS:   read_data = checked_words;
            ERROR_WORDS:     read_data = error_words;
            ERROR_BITS:      read_data = error_bits;
            PATTERN:         read_data = pattern;
            CLEAN_RUN:       read_data = {16'b0, clean_run};
            default:
                if (address >= WEIGHT_BASE && address < WEIGHT_BASE + 6'd5)
                    read_data = {{26{weights[6*(address - WEIGHT_BASE) + 5]}}, weights[6*(address - WEIGHT_BASE) +: 6]};
                else if (address >= CODE_BASE && address < CODE_BASE + 6'd7)
                    read_data = {{24{codes[8*(address - CODE_BASE) + 7]}}, codes[8*(address - CODE_BASE) +: 8]};
                else if (address >= TRIM_BASE && address < TRIM_BASE + 6'd7)
                    read_data = {{24{trims[8*(address - TRIM_BASE) + 7]}}, trims[8*(address - TRIM_BASE) +: 8]};
        endcase
    end

endmodule
