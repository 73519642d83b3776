// Read capture: read commands, the read gate, the nibble FIFO and the 4:16 step.
// Each read command starts a history in clk_tx that opens the gate after the trained number of
// periods and closes it GATE_CYCLES later. The demux changes its pairs after the rising edge of
// clk_rx, so the FIFO writes on the falling edge, skips the first one (a pair from before the
// burst) and keeps the next five nibbles. A toggle through a two-flop synchroniser then tells
// clk_tx that all five are written and still, and a burst that ends short gives no word.
module ms_rx #(
    // covers the strobe path to the demux for the last clk_rx fall at a gate lead of 1000 ps
    parameter int GATE_CYCLES = 9,
    // decisions from the preamble edges ahead of bit 0
    parameter int LEAD_BITS = 2
) (
    input  logic        clk,
    input  logic        clk_tx,
    input  logic        clk_rx,
    input  logic        rst_n,
    input  logic        rst_tx_n,

    input  logic        read_request,
    input  logic        train,
    input  logic [5:0]  gate_position,
    input  logic [3:0]  rx_nibble,

    output logic        dram_read,
    output logic        dram_train,
    output logic        read_busy,
    output logic        rd_gate,
    output logic        word_valid,
    output logic [15:0] word
);

    localparam int HISTORY = 64 + GATE_CYCLES;
    localparam int NIBBLES = 5;

    // commands in clk
    logic       command_toggle;
    logic [4:0] busy_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dram_read <= 1'b0;
            dram_train <= 1'b0;
            command_toggle <= 1'b0;
            busy_count <= '0;
        end else begin
            dram_read <= read_request;
            dram_train <= read_request && train;
            if (read_request) begin
                command_toggle <= !command_toggle;
                busy_count <= 5'(gate_position >> 2) + 5'd5;
            end else if (busy_count != '0) begin
                busy_count <= busy_count - 5'd1;
            end
        end
    end

    assign read_busy = busy_count != '0 || read_request;

    // read gate in clk_tx
    logic               command_meta, command_sync, command_seen, command_event;
    logic [HISTORY-1:0] history;
    logic [HISTORY-1:0] since_open;

    assign command_event = command_sync ^ command_seen;
    assign since_open = history >> gate_position;

    always_ff @(posedge clk_tx or negedge rst_tx_n) begin
        if (!rst_tx_n) begin
            command_meta <= 1'b0;
            command_sync <= 1'b0;
            command_seen <= 1'b0;
            history <= '0;
            rd_gate <= 1'b0;
        end else begin
            command_meta <= command_toggle;
            command_sync <= command_meta;
            command_seen <= command_sync;
            history <= {history[HISTORY-2:0], command_event};
            if (since_open[GATE_CYCLES]) rd_gate <= 1'b0;
            else if (since_open[0]) rd_gate <= 1'b1;
        end
    end

    // nibble FIFO in clk_rx
    // Both resets below are released only while clk_rx is stopped, so clk_rx needs no reset
    // synchroniser. The write side leaves reset as the gate opens, at least 375 ps ahead of the
    // first strobe edge, and rst_tx_n is released with the gate still held closed by it.
    logic               armed;
    logic [NIBBLES-1:0] write_pointer;
    logic               full_toggle;
    logic [3:0]         fifo [NIBBLES];

    always_ff @(negedge clk_rx or negedge rd_gate) begin
        if (!rd_gate) begin
            armed <= 1'b0;
            write_pointer <= NIBBLES'(1);
        end else if (!armed) begin
            armed <= 1'b1;
        end else begin
            write_pointer <= write_pointer << 1;
        end
    end

    // The entries are not cleared by the gate, because clk_tx may still be taking them after it
    // closes. The next burst cannot write them before the word is taken (reads 3 word cycles apart).
    always_ff @(negedge clk_rx or negedge rst_tx_n) begin
        if (!rst_tx_n) begin
            for (int i = 0; i < NIBBLES; i++) fifo[i] <= '0;
            full_toggle <= 1'b0;
        end else if (armed) begin
            for (int i = 0; i < NIBBLES; i++) if (write_pointer[i]) fifo[i] <= rx_nibble;
            if (write_pointer[NIBBLES-1]) full_toggle <= !full_toggle;
        end
    end

    // 4:16 step in clk_tx
    // The last entry is written with the toggle, and the word is taken one period after the
    // second synchroniser flop changes. The flow bounds every clk_rx to clk_tx path to one
    // period, so the entries have settled at least a period before.
    logic                 full_meta, full_sync, full_seen;
    logic [4*NIBBLES-1:0] nibbles;
    logic [15:0]          word_tx;
    logic                 word_toggle;

    always_comb begin
        for (int i = 0; i < NIBBLES; i++) nibbles[4*i +: 4] = fifo[i];
    end

    always_ff @(posedge clk_tx or negedge rst_tx_n) begin
        if (!rst_tx_n) begin
            full_meta <= 1'b0;
            full_sync <= 1'b0;
            full_seen <= 1'b0;
            word_tx <= '0;
            word_toggle <= 1'b0;
        end else begin
            full_meta <= full_toggle;
            full_sync <= full_meta;
            full_seen <= full_sync;
            if (full_sync != full_seen) begin
                word_tx <= nibbles[LEAD_BITS +: 16];
                word_toggle <= !word_toggle;
            end
        end
    end

    // words to clk
    logic word_meta, word_sync, word_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_meta <= 1'b0;
            word_sync <= 1'b0;
            word_seen <= 1'b0;
            word_valid <= 1'b0;
            word <= '0;
        end else begin
            word_meta <= word_toggle;
            word_sync <= word_meta;
            word_seen <= word_sync;
            word_valid <= word_sync ^ word_seen;
            if (word_sync ^ word_seen) word <= word_tx;
        end
    end

endmodule
