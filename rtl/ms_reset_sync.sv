// Reset synchroniser: asserts with rst_n at once and releases two clock edges later.
module ms_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic reset_n
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            meta <= 1'b1;
            reset_n <= meta;
        end
    end

endmodule
