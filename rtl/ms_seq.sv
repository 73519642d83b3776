// Bring-up sequencer: trim, ZQ, DLL lock, read gate, coarse K, Vref, fine K and a second trim.
// Each step is started in turn and watched by a time-out of twice its budget, so every step ends
// in done or in an error code made of the step and the cause, and nothing waits for ever.
module ms_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,

    output logic        start_trim,
    output logic        start_zq,
    output logic        start_dll,
    output logic        start_gate,
    output logic        start_coarse,
    output logic        start_vref,
    output logic        start_fine,

    input  logic        trim_done,
    input  logic        trim_failed,
    input  logic        zq_done,
    input  logic        zq_failed,
    input  logic        dll_done,
    input  logic        dll_failed,
    input  logic        dll_waiting_clock,
    input  logic        strobe_done,
    input  logic        strobe_failed,
    input  logic        vref_done,
    input  logic        vref_failed,

    output logic        training,
    output logic        done,
    output logic        failed,
    output logic [3:0]  step,
    output logic [7:0]  error_code,
    output logic [15:0] cycles
);

    localparam logic [3:0] START = 4'd0, TRIM = 4'd1, ZQ = 4'd2, DLL = 4'd3, GATE = 4'd4;
    localparam logic [3:0] COARSE = 4'd5, VREF = 4'd6, FINE = 4'd7, RETRIM = 4'd8, READY = 4'd9, FAIL = 4'd10;

    localparam logic [3:0] TIME_OUT = 4'd1, AT_LIMIT = 4'd2, NO_CLOCK = 4'd3, NO_EDGE = 4'd4, NO_WINDOW = 4'd5;

    // budgets in word cycles
    function automatic logic [11:0] budget(input logic [3:0] s);
        case (s)
            START: return 12'd16;
            TRIM, RETRIM: return 12'd96;
            ZQ: return 12'd384;
            DLL: return 12'd768;
            GATE: return 12'd400;
            COARSE, FINE: return 12'd384;
            VREF: return 12'd768;
            default: return 12'd0;
        endcase
    endfunction

    logic [12:0] step_cycles;
    logic        entered;
    logic        step_done;
    logic        step_failed;
    logic [3:0]  fail_cause;

    always_comb begin
        step_done = 1'b0;
        step_failed = 1'b0;
        fail_cause = AT_LIMIT;
        case (step)
            START: step_done = step_cycles == 13'(budget(START) - 1);
            TRIM, RETRIM: begin
                step_done = trim_done;
                step_failed = trim_failed;
            end
            ZQ: begin
                step_done = zq_done;
                step_failed = zq_failed;
            end
            DLL: begin
                step_done = dll_done;
                step_failed = dll_failed;
                fail_cause = NO_EDGE;
            end
            GATE, COARSE, FINE: begin
                step_done = strobe_done;
                step_failed = strobe_failed;
                fail_cause = NO_WINDOW;
            end
            VREF: begin
                step_done = vref_done;
                step_failed = vref_failed;
                fail_cause = NO_WINDOW;
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= START;
            step_cycles <= '0;
            entered <= 1'b0;
            error_code <= '0;
            cycles <= '0;
        end else if (restart) begin
            step <= START;
            step_cycles <= '0;
            entered <= 1'b0;
            error_code <= '0;
            cycles <= '0;
        end else if (step != READY && step != FAIL) begin
            cycles <= cycles + 16'd1;
            entered <= 1'b1;
            step_cycles <= step_cycles + 13'd1;
            if (step_failed) begin
                error_code <= {step, fail_cause};
                step <= FAIL;
            end else if (step_done) begin
                step <= step + 4'd1;
                step_cycles <= '0;
                entered <= 1'b0;
            end else if (step_cycles == {budget(step), 1'b0}) begin
                // a DLL that never sees 1s at code 0 has no master clock
                error_code <= {step, (step == DLL && dll_waiting_clock) ? NO_CLOCK : TIME_OUT};
                step <= FAIL;
            end
        end
    end

    // one start pulse on entering each step
    logic first_cycle;
    assign first_cycle = !entered && step != READY && step != FAIL;
    assign start_trim = first_cycle && (step == TRIM || step == RETRIM);
    assign start_zq = first_cycle && step == ZQ;
    assign start_dll = first_cycle && step == DLL;
    assign start_gate = first_cycle && step == GATE;
    assign start_coarse = first_cycle && step == COARSE;
    assign start_vref = first_cycle && step == VREF;
    assign start_fine = first_cycle && step == FINE;

    assign training = step != READY && step != FAIL;
    assign done = step == READY;
    assign failed = step == FAIL;

endmodule
