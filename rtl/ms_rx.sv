// Read capture: read commands, the read gate, the nibble FIFO and the 4:16 step.
// Each read command starts a history in clk_tx that opens the gate after the trained number of
// periods and closes it GATE_CYCLES later. The strobe divider writes nibbles into a 4-entry FIFO
// in clk_rx, whose one-hot pointer is held in reset while the gate is closed, and clk_tx reads
// five nibbles from FIRST_READ periods after the opening, which frames the burst's 16 bits the
// same way whatever the flight time. A burst with an entry that was never written gives no word.
module ms_rx #(
    parameter int GATE_CYCLES = 8,
    parameter int FIRST_READ = 4,
    // decisions from the preamble edges ahead of bit 0
    parameter int LEAD_BITS = 2
) (
    input  logic        clk,
    input  logic        clk_tx,
    input  logic        clk_rx,
    input  logic        rst_n,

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

    // gate and FIFO reads in clk_tx
    logic                 command_sync, command_seen, command_event;
    logic [HISTORY-1:0]   history;
    logic [HISTORY-1:0]   since_open;
    logic                 read_now;
    logic [3:0]           read_pointer;
    logic [2:0]           read_count;
    logic [19:0]          collected;
    logic [19:0]          collected_next;
    logic [3:0]           selected;
    logic                 complete;
    logic [3:0]           written;
    logic [15:0]          word_tx;
    logic                 word_toggle;
    logic [3:0]           fifo [4];

    assign command_event = command_sync ^ command_seen;
    assign since_open = history >> gate_position;
    assign read_now = |since_open[GATE_CYCLES:FIRST_READ];

    always_comb begin
        selected = '0;
        for (int i = 0; i < 4; i++) if (read_pointer[i]) selected = selected | fifo[i];
    end
    assign collected_next = {selected, collected[19:4]};

    always_ff @(posedge clk_tx or negedge rst_n) begin
        if (!rst_n) begin
            command_sync <= 1'b0;
            command_seen <= 1'b0;
            history <= '0;
            rd_gate <= 1'b0;
        end else begin
            command_sync <= command_toggle;
            command_seen <= command_sync;
            history <= {history[HISTORY-2:0], command_event};
            if (since_open[GATE_CYCLES]) rd_gate <= 1'b0;
            else if (since_open[0]) rd_gate <= 1'b1;
        end
    end

    always_ff @(posedge clk_tx or negedge rst_n) begin
        if (!rst_n) begin
            read_pointer <= 4'b0001;
            read_count <= '0;
            collected <= '0;
            complete <= 1'b0;
            word_tx <= '0;
            word_toggle <= 1'b0;
        end else if (!rd_gate) begin
            read_pointer <= 4'b0001;
            read_count <= '0;
        end else if (read_now) begin
            read_pointer <= {read_pointer[2:0], read_pointer[3]};
            collected <= collected_next;
            read_count <= read_count + 3'd1;
            complete <= (read_count == '0 || complete) && |(read_pointer & written);
            if (read_count == 3'd4 && complete && |(read_pointer & written)) begin
                word_tx <= collected_next[LEAD_BITS +: 16];
                word_toggle <= !word_toggle;
            end
        end
    end

    // nibble FIFO in clk_rx
    logic       rx_reset_n;
    logic [3:0] write_pointer;

    assign rx_reset_n = rst_n && rd_gate;

    always_ff @(posedge clk_rx or negedge rx_reset_n) begin
        if (!rx_reset_n) begin
            write_pointer <= 4'b0001;
            written <= '0;
        end else begin
            write_pointer <= {write_pointer[2:0], write_pointer[3]};
            written <= written | write_pointer;
        end
    end

    always_ff @(posedge clk_rx or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 4; i++) fifo[i] <= '0;
        end else begin
            for (int i = 0; i < 4; i++) if (write_pointer[i]) fifo[i] <= rx_nibble;
        end
    end

    // words to clk
    logic word_sync, word_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_sync <= 1'b0;
            word_seen <= 1'b0;
            word_valid <= 1'b0;
            word <= '0;
        end else begin
            word_sync <= word_toggle;
            word_seen <= word_sync;
            word_valid <= word_sync ^ word_seen;
            if (word_sync ^ word_seen) word <= word_tx;
        end
    end

endmodule
