// Vref training: a training read at every second code of the ladder, and the centre of the
// longest run of codes that read the training word without an error.
module ms_vref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       probe_done,
    input  logic       probe_pass,

    output logic       active,
    output logic [5:0] code,
    output logic       probe_start,
    output logic       load,
    output logic [5:0] centre,
    output logic [7:0] window,
    output logic       done,
    output logic       failed
);

    logic       waiting;
    logic       in_run;
    logic [5:0] run_first;
    logic [5:0] best_first;
    logic [5:0] best_last;
    logic [6:0] best_length;
    logic [6:0] run_length;
    logic       finish;

    assign run_length = 7'(code) - 7'(in_run ? run_first : code) + 7'd1;
    assign centre = 6'((7'(best_first) + 7'(best_last)) >> 1);
    assign window = best_length == '0 ? 8'd0 : 8'(best_last - best_first) + 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            waiting <= 1'b0;
            code <= '0;
            probe_start <= 1'b0;
            in_run <= 1'b0;
            run_first <= '0;
            best_first <= '0;
            best_last <= '0;
            best_length <= '0;
            finish <= 1'b0;
            load <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            probe_start <= 1'b0;
            load <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
            finish <= 1'b0;

            if (finish) begin
                if (best_length == '0) begin
                    failed <= 1'b1;
                end else begin
                    load <= 1'b1;
                    done <= 1'b1;
                end
            end

            if (start) begin
                active <= 1'b1;
                waiting <= 1'b0;
                code <= '0;
                in_run <= 1'b0;
                best_length <= '0;
            end else if (active && !waiting) begin
                probe_start <= 1'b1;
                waiting <= 1'b1;
            end else if (active && probe_done) begin
                waiting <= 1'b0;

                // longest passing run
                if (probe_pass) begin
                    if (!in_run) run_first <= code;
                    in_run <= 1'b1;
                    if (run_length > best_length) begin
                        best_length <= run_length;
                        best_first <= in_run ? run_first : code;
                        best_last <= code;
                    end
                end else begin
                    in_run <= 1'b0;
                end

                if (code == 6'd62) begin
                    active <= 1'b0;
                    finish <= 1'b1;
                end else begin
                    code <= code + 6'd2;
                end
            end
        end
    end

endmodule
