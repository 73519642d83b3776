// PRBS7 and PRBS15 generator, checker and training probe.
// A training probe issues one read of the DRAM's training pattern and compares the word against
// the first 16 bits from the known seed, so a dead read or a read shifted by some bits fails.
// A missing word counts as 16 errors. Mission reads can run through a free-running checker that
// starts from the same seed when checking is switched on.
module ms_prbs #(
    parameter int PROBE_CYCLES = 21,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs15,
    input  logic [15:0] seed,

    // generator for the write path
    input  logic        generate_enable,
    input  logic        generate_next,
    output logic [15:0] generated_word,

    // mission checker
    input  logic        check_enable,
    input  logic        word_valid,
    input  logic [15:0] word,

    // training probe
    input  logic        probe_start,
    output logic        probe_read,
    output logic        probe_active,
    output logic        probe_done,
    output logic        probe_pass,

    output logic        errors_valid,
    output logic [4:0]  errors
);

    // 16 bits a word, first bit in bit 0
    function automatic logic [30:0] advance(input logic [14:0] state, input logic long_pattern);
        logic [14:0] s;
        logic [15:0] bits;
        logic        b;
        s = state;
        for (int i = 0; i < 16; i++) begin
            if (long_pattern) begin
                b = s[14] ^ s[13];
                s = {s[13:0], b};
            end else begin
                b = s[6] ^ s[5];
                s = {8'b0, s[5:0], b};
            end
            bits[i] = b;
        end
        return {s, bits};
    endfunction

    function automatic logic [4:0] popcount(input logic [15:0] value);
        logic [4:0] n;
        n = '0;
        for (int i = 0; i < 16; i++) n = n + 5'(value[i]);
        return n;
    endfunction

    // an all-zero seed would stall the register
    logic [14:0] seed_bits;
    logic [14:0] start_state;
    assign seed_bits = prbs15 ? seed[14:0] : {8'b0, seed[6:0]};
    assign start_state = seed_bits == '0 ? 15'd1 : seed_bits;

    logic [30:0] seed_step;
    assign seed_step = advance(start_state, prbs15);

    // generator
    logic [14:0] generator_state;
    logic [30:0] generator_step;
    assign generator_step = advance(generator_state, prbs15);
    assign generated_word = generator_step[15:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) generator_state <= 15'd1;
        else if (!generate_enable) generator_state <= start_state;
        else if (generate_next) generator_state <= generator_step[30:16];
    end

    // mission checker
    logic [14:0] checker_state;
    logic [30:0] checker_step;
    logic        mission_word;
    assign checker_step = advance(checker_state, prbs15);
    assign mission_word = check_enable && word_valid && !probe_active;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) checker_state <= 15'd1;
        else if (!check_enable) checker_state <= start_state;
        else if (mission_word) checker_state <= checker_step[30:16];
    end

    // training probe
    logic [4:0]  probe_cycle;
    logic        word_seen;
    logic [4:0]  probe_errors;

    assign probe_active = probe_cycle != '0;
    assign probe_read = probe_cycle == 5'(SETTLE_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            probe_cycle <= '0;
            word_seen <= 1'b0;
            probe_errors <= '0;
            probe_done <= 1'b0;
            probe_pass <= 1'b0;
        end else begin
            probe_done <= 1'b0;
            if (probe_start && !probe_active) begin
                probe_cycle <= 5'd1;
                word_seen <= 1'b0;
                probe_errors <= 5'd16;
            end else if (probe_active) begin
                if (word_valid && !word_seen && probe_cycle > 5'(SETTLE_CYCLES)) begin
                    word_seen <= 1'b1;
                    probe_errors <= popcount(word ^ seed_step[15:0]);
                end
                if (probe_cycle == 5'(PROBE_CYCLES - 1)) begin
                    probe_cycle <= '0;
                    probe_done <= 1'b1;
                    probe_pass <= probe_errors == '0;
                end else begin
                    probe_cycle <= probe_cycle + 5'd1;
                end
            end
        end
    end

    // error counts for the register block
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors_valid <= 1'b0;
            errors <= '0;
        end else begin
            errors_valid <= 1'b0;
            if (probe_active && probe_cycle == 5'(PROBE_CYCLES - 1)) begin
                errors_valid <= 1'b1;
                errors <= probe_errors;
            end else if (mission_word) begin
                errors_valid <= 1'b1;
                errors <= popcount(word ^ checker_step[15:0]);
            end
        end
    end

endmodule
