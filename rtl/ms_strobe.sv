// Read gate and strobe placement training, each step on training reads.
// The gate search sweeps the gate position in clk_tx periods, keeps the latest position that
// reads the training word and opens one period earlier, which puts the opening in the idle-low
// time ahead of the preamble. The coarse K search sweeps K in steps of 16 codes around its preset
// and takes the centre of the longest passing run. The fine search refines both ends of that run
// in steps of 2 codes and sets K to the middle.
module ms_strobe #(
    parameter int GATE_FIRST = 4,
    parameter int POSITIONS = 16,
    parameter int COARSE_STEP = 16,
    parameter int FINE_STEP = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start_gate,
    input  logic        start_coarse,
    input  logic        start_fine,
    input  logic signed [10:0] k,
    input  logic        probe_done,
    input  logic        probe_pass,

    output logic        active,
    output logic        probe_start,
    output logic        gate_load,
    output logic [5:0]  gate_value,
    output logic        k_load,
    output logic signed [10:0] k_value,
    output logic [7:0]  window,
    output logic        done,
    output logic        failed
);

    typedef enum logic [2:0] {IDLE, GATE, COARSE, LOW_EDGE, HIGH_EDGE} mode_t;
    mode_t mode;

    logic        waiting;
    logic [4:0]  index;
    logic signed [10:0] k_base;
    logic signed [10:0] probe_k;

    // gate search
    logic        gate_found;
    logic [5:0]  gate_latest;

    // coarse and fine K
    logic        in_run;
    logic signed [10:0] run_first;
    logic [4:0]  run_start;
    logic signed [10:0] best_first;
    logic signed [10:0] best_last;
    logic [4:0]  best_length;
    logic [4:0]  run_length;
    logic        low_found;
    logic signed [10:0] low_edge;
    logic        high_open;
    logic signed [10:0] high_edge;
    logic        finish;

    assign run_length = in_run ? index - run_start + 5'd1 : 5'd1;
    assign window = 8'(high_edge - low_edge);

    always_comb begin
        case (mode)
            COARSE: probe_k = k_base + 11'(COARSE_STEP) * $signed({6'b0, index});
            LOW_EDGE: probe_k = best_first - 11'(COARSE_STEP - FINE_STEP) + 11'(FINE_STEP) * $signed({6'b0, index});
            HIGH_EDGE: probe_k = best_last + 11'(FINE_STEP) + 11'(FINE_STEP) * $signed({6'b0, index});
            default: probe_k = k;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode <= IDLE;
            active <= 1'b0;
            waiting <= 1'b0;
            index <= '0;
            k_base <= '0;
            probe_start <= 1'b0;
            gate_load <= 1'b0;
            gate_value <= '0;
            k_load <= 1'b0;
            k_value <= '0;
            gate_found <= 1'b0;
            gate_latest <= '0;
            in_run <= 1'b0;
            run_first <= '0;
            run_start <= '0;
            best_first <= '0;
            best_last <= '0;
            best_length <= '0;
            low_found <= 1'b0;
            low_edge <= '0;
            high_open <= 1'b0;
            high_edge <= '0;
            finish <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            probe_start <= 1'b0;
            gate_load <= 1'b0;
            k_load <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
            finish <= 1'b0;

            if (start_gate) begin
                mode <= GATE;
                active <= 1'b1;
                waiting <= 1'b0;
                index <= '0;
                gate_found <= 1'b0;
            end else if (start_coarse) begin
                mode <= COARSE;
                active <= 1'b1;
                waiting <= 1'b0;
                index <= '0;
                k_base <= k - 11'(COARSE_STEP * POSITIONS / 2);
                in_run <= 1'b0;
                best_length <= '0;
            end else if (start_fine) begin
                mode <= LOW_EDGE;
                active <= 1'b1;
                waiting <= 1'b0;
                index <= '0;
                low_found <= 1'b0;
                low_edge <= best_first;
                high_open <= 1'b1;
                high_edge <= best_last;
            end else if (finish) begin
                mode <= IDLE;
                case (mode)
                    GATE: begin
                        // one period earlier than the latest passing position
                        if (gate_found && gate_latest != '0) begin
                            gate_load <= 1'b1;
                            gate_value <= gate_latest - 6'd1;
                            done <= 1'b1;
                        end else begin
                            failed <= 1'b1;
                        end
                    end
                    COARSE: begin
                        if (best_length != '0) begin
                            k_load <= 1'b1;
                            k_value <= (best_first + best_last) >>> 1;
                            low_edge <= best_first;
                            high_edge <= best_last;
                            done <= 1'b1;
                        end else begin
                            failed <= 1'b1;
                        end
                    end
                    default: begin
                        if (low_found) begin
                            k_load <= 1'b1;
                            k_value <= (low_edge + high_edge) >>> 1;
                            done <= 1'b1;
                        end else begin
                            failed <= 1'b1;
                        end
                    end
                endcase
            end else if (active && !waiting) begin
                probe_start <= 1'b1;
                waiting <= 1'b1;
                if (mode == GATE) begin
                    gate_load <= 1'b1;
                    gate_value <= 6'(GATE_FIRST) + 6'(index);
                end else begin
                    k_load <= 1'b1;
                    k_value <= probe_k;
                end
            end else if (active && probe_done) begin
                waiting <= 1'b0;
                index <= index + 5'd1;
                case (mode)
                    GATE: begin
                        if (probe_pass) begin
                            gate_found <= 1'b1;
                            gate_latest <= 6'(GATE_FIRST) + 6'(index);
                        end
                        if (index == 5'(POSITIONS - 1)) begin
                            active <= 1'b0;
                            finish <= 1'b1;
                        end
                    end

                    COARSE: begin
                        if (probe_pass) begin
                            if (!in_run) begin
                                run_first <= probe_k;
                                run_start <= index;
                            end
                            in_run <= 1'b1;
                            if (run_length > best_length) begin
                                best_length <= run_length;
                                best_first <= in_run ? run_first : probe_k;
                                best_last <= probe_k;
                            end
                        end else begin
                            in_run <= 1'b0;
                        end
                        if (index == 5'(POSITIONS - 1)) begin
                            active <= 1'b0;
                            finish <= 1'b1;
                        end
                    end

                    // first passing K below the coarse run
                    LOW_EDGE: begin
                        if (probe_pass && !low_found) begin
                            low_found <= 1'b1;
                            low_edge <= probe_k;
                        end
                        if (index == 5'(POSITIONS / 2 - 1)) begin
                            mode <= HIGH_EDGE;
                            index <= '0;
                        end
                    end

                    // last passing K above it, while the run holds
                    HIGH_EDGE: begin
                        if (probe_pass && high_open) high_edge <= probe_k;
                        else high_open <= 1'b0;
                        if (index == 5'(POSITIONS / 2 - 1)) begin
                            active <= 1'b0;
                            finish <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
