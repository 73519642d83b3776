// Control logic of the matched-strobe slice: bring-up, codes, write and read paths, registers.
// The word clock clk runs at 500 MHz, clk_tx at 2 GHz from CK0, and clk_rx is the gated strobe
// divided by two, which runs only inside read bursts. Every code to the analog blocks is held in
// a register here, so codes survive standby.
module ms_top (
    input  logic        clk,
    input  logic        clk_tx,
    input  logic        clk_rx,
    input  logic        rst_n,

    // host
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write,
    output logic [15:0] reg_read_data,
    input  logic        standby,
    input  logic        host_write,
    input  logic [15:0] host_write_data,
    input  logic        host_read,
    output logic        read_valid,
    output logic [15:0] read_data,
    output logic        ready,
    output logic        error,

    // DRAM commands
    output logic        dram_read,
    output logic        dram_train,
    output logic        dram_write,

    // comparators and detector
    input  logic        slicer_rise,
    input  logic        slicer_fall,
    input  logic        zq_compare,
    input  logic        detector,

    // analog codes and controls
    output logic        cal,
    output logic [4:0]  trim_rise,
    output logic [4:0]  trim_fall,
    output logic [4:0]  trim_zq,
    output logic        zq_enable_b,
    output logic        zq_pull_down_mode,
    output logic        zq_swap,
    output logic [5:0]  zq_pull_up,
    output logic [5:0]  zq_pull_down,
    output logic [5:0]  vref_code,
    output logic [5:0]  master_coarse,
    output logic [3:0]  master_fine,
    output logic [5:0]  read_coarse,
    output logic [3:0]  read_fine,
    output logic [5:0]  write_coarse,
    output logic [3:0]  write_fine,
    output logic        ck0_enable,
    output logic        ck180_enable,

    // read and write data
    output logic        rd_gate,
    input  logic [3:0]  rx_nibble,
    output logic [3:0]  tx_data,
    output logic        tx_enable,
    output logic [3:0]  dqs_data,
    output logic        dqs_enable
);

    // reset release in clk and clk_tx
    // clk_rx has no synchroniser of its own because it is stopped whenever its flops leave reset (ms_rx).
    logic reset_n, reset_tx_n;

    ms_reset_sync u_reset (.clk, .rst_n, .reset_n);
    ms_reset_sync u_reset_tx (.clk(clk_tx), .rst_n, .reset_n(reset_tx_n));

    // registers
    logic        restart, prbs15, transmit_prbs, check_reads, host_probe;
    logic signed [10:0] k, kw;
    logic [5:0]  gate, vref_register;
    logic [15:0] seed;

    // sequencer
    logic start_trim, start_zq, start_dll, start_gate, start_coarse, start_vref, start_fine;
    logic training, failed;
    logic [3:0] step;
    logic [7:0] error_code;
    logic [15:0] train_cycles;

    // blocks
    logic        trim_active, trim_done, trim_failed;
    logic [14:0] trims;
    logic        zq_active, zq_done, zq_failed;
    logic [9:0]  probe_code, master_code, read_code, write_code;
    logic        read_clamped, write_clamped, clock_enable, locked, waiting_clock, dll_done, dll_failed;
    logic        vref_active, vref_probe, vref_load, vref_done, vref_failed;
    logic [5:0]  vref_training_code, vref_centre;
    logic [7:0]  vref_window;
    logic        strobe_probe, gate_load, k_load, strobe_done, strobe_failed;
    logic [5:0]  gate_value;
    logic signed [10:0] k_value;
    logic [7:0]  k_window;
    logic        probe_read, probe_active, probe_done, probe_pass, training_pass, errors_valid;
    logic [4:0]  errors;
    logic [15:0] generated_word;
    logic        read_busy, write_busy, word_valid;
    logic [15:0] word;

    ms_regs u_regs (
        .clk, .rst_n(reset_n),
        .address(reg_address), .write_data(reg_write_data), .write(reg_write), .read_data(reg_read_data),
        .restart, .prbs15, .transmit_prbs, .check_reads, .probe(host_probe),
        .k, .kw, .gate, .vref(vref_register), .seed,
        .k_load, .k_value, .gate_load, .gate_value, .vref_load, .vref_value(vref_centre),
        .errors_valid, .errors,
        .done(ready), .failed, .locked, .read_clamped, .write_clamped, .training, .step, .error_code,
        .master_code, .read_code, .write_code, .zq_pull_up, .zq_pull_down, .trims,
        .k_window, .vref_window, .train_cycles
    );

    ms_seq u_seq (
        .clk, .rst_n(reset_n), .restart,
        .start_trim, .start_zq, .start_dll, .start_gate, .start_coarse, .start_vref, .start_fine,
        .trim_done, .trim_failed, .zq_done, .zq_failed, .dll_done, .dll_failed,
        .dll_waiting_clock(waiting_clock), .strobe_done, .strobe_failed, .vref_done, .vref_failed,
        .training, .done(ready), .failed, .step, .error_code, .cycles(train_cycles)
    );

    assign error = failed;

    ms_trim u_trim (
        .clk, .rst_n(reset_n), .start(start_trim), .compare({zq_compare, slicer_fall, slicer_rise}),
        .active(trim_active), .trims, .done(trim_done), .failed(trim_failed)
    );

    assign cal = trim_active;
    assign trim_rise = trims[4:0];
    assign trim_fall = trims[9:5];
    assign trim_zq = trims[14:10];

    ms_zqcal u_zqcal (
        .clk, .rst_n(reset_n), .start(start_zq), .compare(zq_compare),
        .active(zq_active), .pull_down_mode(zq_pull_down_mode), .swap(zq_swap),
        .pull_up_code(zq_pull_up), .pull_down_code(zq_pull_down), .done(zq_done), .failed(zq_failed)
    );

    // In cal mode the strobe mux feeds CK0 through the read slave, so its code is held from the
    // cycle before cal rises until cal falls, as it is through a read burst. Tracking can move
    // the master code during the second trim, and a code step on a running line shifts an edge.
    logic read_strobe_running;
    assign read_strobe_running = read_busy || start_trim || trim_active;

    // The ZQ comparator's divider and the replicas draw current only while this is low. The
    // comparator is trimmed with the slicers, so its reference is needed in cal mode as well.
    assign zq_enable_b = !(trim_active || zq_active);

    ms_dllctl u_dllctl (
        .clk, .rst_n(reset_n), .start(start_dll), .standby, .detector, .k, .kw, .read_busy(read_strobe_running),
        .write_busy,
        .probe_code, .master_code, .read_code, .write_code, .read_clamped, .write_clamped,
        .clock_enable, .locked, .waiting_clock, .done(dll_done), .failed(dll_failed)
    );

    assign master_coarse = probe_code[9:4];
    assign master_fine = probe_code[3:0];
    assign read_coarse = read_code[9:4];
    assign read_fine = read_code[3:0];
    assign write_coarse = write_code[9:4];
    assign write_fine = write_code[3:0];
    assign ck0_enable = clock_enable;
    assign ck180_enable = clock_enable;

    // A training read on a clamped read slave counts as failing. The slave then sits at its end
    // code, not at the K under test, so a pass there says nothing about K and the searches would
    // otherwise centre on codes the lane cannot use.
    assign training_pass = probe_pass && !read_clamped;

    ms_vref u_vref (
        .clk, .rst_n(reset_n), .start(start_vref), .probe_done, .probe_pass(training_pass),
        .active(vref_active), .code(vref_training_code), .probe_start(vref_probe), .load(vref_load),
        .centre(vref_centre), .window(vref_window), .done(vref_done), .failed(vref_failed)
    );

    assign vref_code = vref_active ? vref_training_code : vref_register;

    ms_strobe u_strobe (
        .clk, .rst_n(reset_n), .start_gate, .start_coarse, .start_fine, .k, .probe_done, .probe_pass(training_pass),
        .active(), .probe_start(strobe_probe), .gate_load, .gate_value, .k_load, .k_value,
        .window(k_window), .done(strobe_done), .failed(strobe_failed)
    );

    ms_prbs u_prbs (
        .clk, .rst_n(reset_n), .prbs15, .seed,
        .generate_enable(transmit_prbs), .generate_next(host_write), .generated_word,
        .check_enable(check_reads), .word_valid, .word,
        .probe_start(vref_probe || strobe_probe || host_probe), .probe_read, .probe_active,
        .probe_done, .probe_pass, .errors_valid, .errors
    );

    ms_rx u_rx (
        .clk, .clk_tx, .clk_rx, .rst_n(reset_n), .rst_tx_n(reset_tx_n),
        .read_request(host_read || probe_read), .train(probe_read), .gate_position(gate), .rx_nibble,
        .dram_read, .dram_train, .read_busy, .rd_gate, .word_valid, .word
    );

    assign read_valid = word_valid && !probe_active;
    assign read_data = word;

    ms_tx u_tx (
        .clk, .clk_tx, .rst_n(reset_n), .rst_tx_n(reset_tx_n),
        .write_request(host_write), .write_word(transmit_prbs ? generated_word : host_write_data),
        .dram_write, .write_busy, .tx_data, .tx_enable, .dqs_data, .dqs_enable
    );

endmodule
