// Write path: one BL16 burst a write, 16:4 in clk_tx, with the DQS pattern one UI early.
// The burst takes seven clk_tx periods (preamble, four data nibbles, postamble), so writes must
// be at least two word cycles apart.
module ms_tx (
    input  logic        clk,
    input  logic        clk_tx,
    input  logic        rst_n,
    input  logic        rst_tx_n,

    input  logic        write_request,
    input  logic [15:0] write_word,

    output logic        dram_write,
    output logic        write_busy,
    output logic [3:0]  tx_data,
    output logic        tx_enable,
    output logic [3:0]  dqs_data,
    output logic        dqs_enable
);

    // DQS levels by serialiser slot, first slot in bit 0, already one UI ahead of the data
    function automatic logic [3:0] dqs_pattern(input logic [2:0] frame);
        case (frame)
            3'd0: return 4'b1000;
            3'd1, 3'd2, 3'd3, 3'd4, 3'd5: return 4'b1010;
            3'd6: return 4'b0010;
            default: return 4'b0000;
        endcase
    endfunction

    // commands in clk
    logic [15:0] word_held;
    logic        command_toggle;
    logic [2:0]  busy_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dram_write <= 1'b0;
            word_held <= '0;
            command_toggle <= 1'b0;
            busy_count <= '0;
        end else begin
            dram_write <= write_request;
            if (write_request) begin
                word_held <= write_word;
                command_toggle <= !command_toggle;
                busy_count <= 3'd4;
            end else if (busy_count != '0) begin
                busy_count <= busy_count - 3'd1;
            end
        end
    end

    assign write_busy = busy_count != '0 || write_request;

    // burst in clk_tx
    logic        command_meta, command_sync, command_seen;
    logic        sending;
    logic [2:0]  frame;
    logic [15:0] word_tx;

    always_ff @(posedge clk_tx or negedge rst_tx_n) begin
        if (!rst_tx_n) begin
            command_meta <= 1'b0;
            command_sync <= 1'b0;
            command_seen <= 1'b0;
            sending <= 1'b0;
            frame <= '0;
            word_tx <= '0;
            tx_data <= 4'b1111;
            tx_enable <= 1'b0;
            dqs_data <= '0;
            dqs_enable <= 1'b0;
        end else begin
            command_meta <= command_toggle;
            command_sync <= command_meta;
            command_seen <= command_sync;

            if (command_sync ^ command_seen) begin
                sending <= 1'b1;
                frame <= '0;
                word_tx <= word_held;
            end else if (sending) begin
                frame <= frame + 3'd1;
                if (frame == 3'd6) sending <= 1'b0;
            end

            if (sending) begin
                tx_data <= (frame >= 3'd2 && frame <= 3'd5) ? word_tx[4 * (frame - 3'd2) +: 4] : 4'b1111;
                tx_enable <= frame >= 3'd1;
                dqs_data <= dqs_pattern(frame);
                dqs_enable <= 1'b1;
            end else begin
                tx_data <= 4'b1111;
                tx_enable <= 1'b0;
                dqs_data <= '0;
                dqs_enable <= 1'b0;
            end
        end
    end

endmodule
