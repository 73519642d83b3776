// Lock and tracking control of the strobe DLL, and the slave codes derived from the master code.
// Every decision is a majority of 8 fresh detector samples taken after the line has settled.
// Lock waits for 1s at code 0, walks up one coarse tap at a time to the first 0, steps back until
// the detector reads 1 again and then walks up in fine steps to the first 0, which becomes the
// master code. Tracking then probes the code and the one below it, and standby freezes it all.
module ms_dllctl #(
    parameter int TOP_CODE = 752,
    // the slaves are 32-stage lines, top code coarse 31 fine 0
    parameter int SLAVE_TOP_CODE = 496,
    parameter int TOP_COARSE = 47,
    parameter int SETTLE_CYCLES = 4,
    parameter int SAMPLES = 8,
    parameter int WAKE_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        standby,
    input  logic        detector,
    input  logic signed [10:0] k,
    input  logic signed [10:0] kw,
    input  logic        read_busy,
    input  logic        write_busy,

    output logic [9:0]  probe_code,
    output logic [9:0]  master_code,
    output logic [9:0]  read_code,
    output logic [9:0]  write_code,
    output logic        read_clamped,
    output logic        write_clamped,
    output logic        clock_enable,
    output logic        locked,
    output logic        waiting_clock,
    output logic        done,
    output logic        failed
);

    typedef enum logic [2:0] {IDLE, CLOCK, COARSE, BACK, FINE, TRACK, FAIL} state_t;
    state_t state;

    // detector synchroniser
    logic detector_sync;
    ms_sync #(.WIDTH(1)) detector_synchroniser (.clk, .rst_n, .in(detector), .out(detector_sync));

    // standby hold, from one cycle before the gates close until WAKE_CYCLES after they open
    logic       standby_q;
    logic [3:0] wake;
    logic       hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            standby_q <= 1'b0;
            wake <= '0;
        end else begin
            standby_q <= standby;
            if (standby_q) wake <= 4'(WAKE_CYCLES);
            else if (wake != '0) wake <= wake - 4'd1;
        end
    end

    assign clock_enable = !standby_q;
    assign hold = standby || standby_q || wake != '0;

    // majority of fresh samples
    localparam int EVAL_CYCLES = SETTLE_CYCLES + SAMPLES;
    logic [3:0] phase;
    logic [3:0] ones;
    logic       decide;
    logic       majority;
    logic [3:0] ones_now;

    logic       searching;

    assign searching = state == CLOCK || state == COARSE || state == BACK || state == FINE || state == TRACK;
    assign decide = searching && !hold && phase == 4'(EVAL_CYCLES - 1);
    assign ones_now = ones + 4'(detector_sync);
    assign majority = ones_now > 4'(SAMPLES / 2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            ones <= '0;
        end else if (hold || !searching || decide || start) begin
            phase <= '0;
            ones <= '0;
        end else begin
            phase <= phase + 4'd1;
            if (phase >= 4'(SETTLE_CYCLES)) ones <= ones_now;
        end
    end

    // search and tracking
    logic [5:0] coarse;
    logic [9:0] fine_limit;
    logic       track_upper;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            probe_code <= '0;
            master_code <= '0;
            coarse <= '0;
            fine_limit <= '0;
            track_upper <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            done <= 1'b0;
            failed <= 1'b0;
            if (start) begin
                state <= CLOCK;
                probe_code <= '0;
                master_code <= '0;
                coarse <= '0;
            end else if (decide) begin
                case (state)
                    CLOCK: begin
                        // A 0 at code 0 means no master clock yet, so we keep waiting until the step times out.
                        if (majority) begin
                            state <= COARSE;
                            coarse <= 6'd1;
                            probe_code <= 10'd16;
                        end
                    end

                    COARSE: begin
                        if (!majority) begin
                            state <= BACK;
                            coarse <= coarse - 6'd1;
                            probe_code <= {coarse - 6'd1, 4'd0};
                        end else if (coarse == 6'(TOP_COARSE)) begin
                            state <= FAIL;
                            failed <= 1'b1;
                        end else begin
                            coarse <= coarse + 6'd1;
                            probe_code <= {coarse + 6'd1, 4'd0};
                        end
                    end

                    // A tap within noise of T can read 0 on the way up and again after the step
                    // back, so we keep stepping back until the detector reads 1.
                    BACK: begin
                        if (majority) begin
                            state <= FINE;
                            probe_code <= {coarse, 4'd1};
                            fine_limit <= {coarse, 4'd0} + 10'd32;
                        end else if (coarse == '0) begin
                            state <= FAIL;
                            failed <= 1'b1;
                        end else begin
                            coarse <= coarse - 6'd1;
                            probe_code <= {coarse - 6'd1, 4'd0};
                        end
                    end

                    FINE: begin
                        if (!majority) begin
                            state <= TRACK;
                            master_code <= probe_code;
                            probe_code <= probe_code - 10'd1;
                            track_upper <= 1'b0;
                            done <= 1'b1;
                        end else if (probe_code == fine_limit || probe_code == 10'(TOP_CODE)) begin
                            state <= FAIL;
                            failed <= 1'b1;
                        end else begin
                            probe_code <= probe_code + 10'd1;
                        end
                    end

                    // The lower probe must read 1 and the code itself 0, and either miss moves the code by one.
                    TRACK: begin
                        if (!track_upper) begin
                            if (!majority && master_code > 10'd1) begin
                                master_code <= master_code - 10'd1;
                                probe_code <= master_code - 10'd1;
                            end else begin
                                probe_code <= master_code;
                            end
                        end else begin
                            if (majority && master_code < 10'(TOP_CODE)) begin
                                master_code <= master_code + 10'd1;
                                probe_code <= master_code;
                            end else begin
                                probe_code <= master_code - 10'd1;
                            end
                        end
                        track_upper <= !track_upper;
                    end

                    default: ;
                endcase
            end
        end
    end

    assign locked = state == TRACK;
    assign waiting_clock = state == CLOCK;

    // slave codes, clamped
    logic signed [12:0] read_target, write_target;
    logic [9:0] read_next, write_next;
    logic read_low, read_high, write_low, write_high;

    logic [12:0] five_quarters, three_quarters;

    assign five_quarters = (13'd5 * 13'(master_code) + 13'd2) >> 2;
    assign three_quarters = (13'd3 * 13'(master_code) + 13'd2) >> 2;
    assign read_target = $signed(five_quarters) - 13'(k);
    assign write_target = $signed(three_quarters) - 13'(kw);
    assign read_low = read_target < 0;
    assign read_high = read_target > 13'(SLAVE_TOP_CODE);
    assign write_low = write_target < 0;
    assign write_high = write_target > 13'(SLAVE_TOP_CODE);
    assign read_next = read_low ? 10'd0 : read_high ? 10'(SLAVE_TOP_CODE) : read_target[9:0];
    assign write_next = write_low ? 10'd0 : write_high ? 10'(SLAVE_TOP_CODE) : write_target[9:0];

    // A slave code changes only while its strobe is stopped, so no edge crosses a select change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_code <= '0;
            write_code <= '0;
            read_clamped <= 1'b0;
            write_clamped <= 1'b0;
        end else if (!hold) begin
            if (!read_busy) begin
                read_code <= read_next;
                read_clamped <= read_low || read_high;
            end
            if (!write_busy) begin
                write_code <= write_next;
                write_clamped <= write_low || write_high;
            end
        end
    end

endmodule
