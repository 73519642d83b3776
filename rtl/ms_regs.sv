// Register block: 16 registers of 16 bits on the word clock.
module ms_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,

    // control
    output logic        restart,
    output logic        prbs15,
    output logic        transmit_prbs,
    output logic        check_reads,
    output logic        probe,
    output logic signed [10:0] k,
    output logic signed [10:0] kw,
    output logic [5:0]  gate,
    output logic [5:0]  vref,
    output logic [15:0] seed,

    // updates from training
    input  logic        k_load,
    input  logic signed [10:0] k_value,
    input  logic        gate_load,
    input  logic [5:0]  gate_value,
    input  logic        vref_load,
    input  logic [5:0]  vref_value,
    input  logic        errors_valid,
    input  logic [4:0]  errors,

    // status
    input  logic        done,
    input  logic        failed,
    input  logic        locked,
    input  logic        read_clamped,
    input  logic        write_clamped,
    input  logic        training,
    input  logic [3:0]  step,
    input  logic [7:0]  error_code,
    input  logic [9:0]  master_code,
    input  logic [9:0]  read_code,
    input  logic [9:0]  write_code,
    input  logic [5:0]  zq_pull_up,
    input  logic [5:0]  zq_pull_down,
    input  logic [14:0] trims,
    input  logic [7:0]  k_window,
    input  logic [7:0]  vref_window,
    input  logic [15:0] train_cycles
);

    localparam logic signed [10:0] K_PRESET = 11'sd106;
    localparam logic signed [10:0] KW_PRESET = 11'sd58;
    localparam logic [5:0] GATE_PRESET = 6'd10;
    // 0.7 VDDQ on the 0.50 to 0.95 VDDQ ladder
    localparam logic [5:0] VREF_PRESET = 6'd28;
    localparam logic [15:0] SEED_PRESET = 16'h005A;

    localparam logic [3:0] CONTROL = 4'd0, STATUS = 4'd1, ERROR = 4'd2, MASTER = 4'd3;
    localparam logic [3:0] READ_SLAVE = 4'd4, WRITE_SLAVE = 4'd5, K = 4'd6, KW = 4'd7;
    localparam logic [3:0] ZQ = 4'd8, VREF = 4'd9, TRIM = 4'd10, GATE = 4'd11;
    localparam logic [3:0] WINDOW = 4'd12, PRBS_ERRORS = 4'd13, TRAIN_TIME = 4'd14, SEED = 4'd15;

    logic [15:0] error_count;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart <= 1'b0;
            probe <= 1'b0;
            prbs15 <= 1'b0;
            transmit_prbs <= 1'b0;
            check_reads <= 1'b0;
            k <= K_PRESET;
            kw <= KW_PRESET;
            gate <= GATE_PRESET;
            vref <= VREF_PRESET;
            seed <= SEED_PRESET;
            error_count <= '0;
        end else begin
            restart <= 1'b0;
            probe <= 1'b0;

            if (write) begin
                case (address)
                    CONTROL: begin
                        restart <= write_data[0];
                        prbs15 <= write_data[1];
                        transmit_prbs <= write_data[2];
                        check_reads <= write_data[3];
                        probe <= write_data[4];
                    end
                    K: k <= write_data[10:0];
                    KW: kw <= write_data[10:0];
                    GATE: gate <= write_data[5:0];
                    VREF: vref <= write_data[5:0];
                    SEED: seed <= write_data;
                    default: ;
                endcase
            end

            if (k_load) k <= k_value;
            if (gate_load) gate <= gate_value;
            if (vref_load) vref <= vref_value;

            // saturating, cleared by a write
            if (write && address == PRBS_ERRORS) error_count <= '0;
            else if (errors_valid) error_count <= (error_count > 16'hFFFF - 16'(errors)) ? 16'hFFFF : error_count + 16'(errors);
        end
    end

    // reads
    always_comb begin
        case (address)
            CONTROL: read_data = {12'b0, check_reads, transmit_prbs, prbs15, 1'b0};
            STATUS: read_data = {4'b0, step, 1'b0, training, write_clamped, read_clamped, locked, 1'b0, failed, done};
            ERROR: read_data = {8'b0, error_code};
            MASTER: read_data = {6'b0, master_code};
            READ_SLAVE: read_data = {6'b0, read_code};
            WRITE_SLAVE: read_data = {6'b0, write_code};
            K: read_data = 16'(k);
            KW: read_data = 16'(kw);
            ZQ: read_data = {2'b0, zq_pull_down, 2'b0, zq_pull_up};
            VREF: read_data = {10'b0, vref};
            TRIM: read_data = {1'b0, trims};
            GATE: read_data = {10'b0, gate};
            WINDOW: read_data = {vref_window, k_window};
            PRBS_ERRORS: read_data = error_count;
            TRAIN_TIME: read_data = train_cycles;
            SEED: read_data = seed;
            default: read_data = '0;
        endcase
    end

endmodule
