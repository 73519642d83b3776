// ZQ calibration: pull-up against the 240 ohm resistor, then pull-down against the pull-up.
// Each is a 6-step binary search run once in each swap polarity of the comparator, and the two
// codes are averaged, which cancels what is left of the comparator's offset after trim.
module ms_zqcal #(
    parameter int STEP_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       compare,

    output logic       active,
    output logic       pull_down_mode,
    output logic       swap,
    output logic [5:0] pull_up_code,
    output logic [5:0] pull_down_code,
    output logic       done,
    output logic       failed
);

    logic compare_sync;
    ms_sync #(.WIDTH(1)) compare_synchroniser (.clk, .rst_n, .in(compare), .out(compare_sync));

    logic [3:0] cycle;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic [5:0] first_result;
    logic [5:0] pull_up_average;
    logic [5:0] pull_down_average;
    logic [5:0] trial;
    logic [5:0] final_result;
    logic       above;
    logic       too_strong;
    logic [6:0] sum;
    logic [5:0] average;

    assign trial = result | (6'd1 << bit_index);
    // the comparator reads the ZQ node against VDDQ/2, inverted when the inputs are swapped
    assign above = compare_sync ^ swap;
    assign too_strong = pull_down_mode ? !above : above;
    assign final_result = too_strong ? result : trial;
    assign sum = 7'(first_result) + 7'(final_result) + 7'd1;
    assign average = sum[6:1];

    assign pull_up_code = (active && !pull_down_mode) ? trial : pull_up_average;
    assign pull_down_code = (active && pull_down_mode) ? trial : pull_down_average;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            pull_down_mode <= 1'b0;
            swap <= 1'b0;
            cycle <= '0;
            bit_index <= 3'd5;
            result <= '0;
            first_result <= '0;
            pull_up_average <= '0;
            pull_down_average <= '0;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            done <= 1'b0;
            failed <= 1'b0;
            if (start) begin
                active <= 1'b1;
                pull_down_mode <= 1'b0;
                swap <= 1'b0;
                cycle <= '0;
                bit_index <= 3'd5;
                result <= '0;
            end else if (active) begin
                cycle <= cycle + 4'd1;
                if (cycle == 4'(STEP_CYCLES - 1)) begin
                    bit_index <= bit_index - 3'd1;
                    result <= final_result;
                    if (bit_index == '0) begin
                        bit_index <= 3'd5;
                        result <= '0;
                        if (!swap) begin
                            first_result <= final_result;
                            swap <= 1'b1;
                        end else if (!pull_down_mode) begin
                            pull_up_average <= average;
                            pull_down_mode <= 1'b1;
                            swap <= 1'b0;
                        end else begin
                            pull_down_average <= average;
                            active <= 1'b0;
                            // only an average at a code limit is an error
                            if (pull_up_average == '0 || pull_up_average == '1 || average == '0 || average == '1)
                                failed <= 1'b1;
                            else
                                done <= 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule
