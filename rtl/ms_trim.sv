// Offset trim of both slicers and the ZQ comparator, all three at once in cal mode.
// A positive code raises the threshold, so a comparator that reads 1 with its inputs shorted at
// code 0 needs a positive code. A 4-bit binary search then finds the largest magnitude in that
// direction that does not yet flip the output. A search that never flips at the end of the range
// is an error, because the offset is larger than the DAC can cancel.
module ms_trim #(
    parameter int STEP_CYCLES = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  compare,

    output logic        active,
    output logic [14:0] trims,
    output logic        done,
    output logic        failed
);

    logic [2:0] compare_sync;
    ms_sync #(.WIDTH(3)) compare_synchroniser (.clk, .rst_n, .in(compare), .out(compare_sync));

    logic [3:0] cycle;
    logic [2:0] step;
    logic [2:0] sign;
    logic [3:0] magnitude [3];
    logic [3:0] trial [3];
    logic [3:0] step_bit;
    logic [2:0] at_limit;
    logic       finish;

    // step 0 reads the sign at code 0, steps 1 to 4 search magnitude bits 3 to 0
    assign step_bit = (step == 3'd0) ? 4'd0 : 4'd1 << (3'd4 - step);

    always_comb begin
        for (int i = 0; i < 3; i++) begin
            trial[i] = magnitude[i] | step_bit;
            trims[5 * i +: 5] = {sign[i], active ? trial[i] : magnitude[i]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            cycle <= '0;
            step <= '0;
            sign <= '0;
            for (int i = 0; i < 3; i++) magnitude[i] <= '0;
            at_limit <= '0;
            finish <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            done <= 1'b0;
            failed <= 1'b0;
            finish <= 1'b0;
            if (finish) begin
                if (at_limit != '0) failed <= 1'b1;
                else done <= 1'b1;
            end
            if (start) begin
                active <= 1'b1;
                cycle <= '0;
                step <= '0;
                sign <= '0;
                for (int i = 0; i < 3; i++) magnitude[i] <= '0;
                at_limit <= '0;
            end else if (active) begin
                cycle <= cycle + 4'd1;
                if (cycle == 4'(STEP_CYCLES - 1)) begin
                    step <= step + 3'd1;
                    if (step == 3'd0) begin
                        sign <= ~compare_sync;
                    end else begin
                        for (int i = 0; i < 3; i++) begin
                            if (compare_sync[i] != sign[i]) begin
                                magnitude[i] <= trial[i];
                                if (trial[i] == 4'd15) at_limit[i] <= 1'b1;
                            end
                        end
                    end
                    if (step == 3'd4) begin
                        active <= 1'b0;
                        step <= '0;
                        finish <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
