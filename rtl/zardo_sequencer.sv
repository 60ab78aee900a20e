// ==============================================================================
// zardo_sequencer.sv : bring-up order, time-outs and failure codes
// ==============================================================================

module zardo_sequencer
    import zardo_pkg::*;
(
    input  logic       ckcal,
    input  logic       rst_n,

    input  logic       restart,
    input  logic [7:0] timeout,       // in units of 16 ckcal cycles
    input  logic       force_trim,
    input  logic       force_term,
    input  logic       force_swing,

    input  logic       done,
    input  logic       range_end,

    output logic [2:0] step,
    output logic       data_en,
    output logic [1:0] fail_step,     // 1 trim, 2 termination, 3 swing
    output logic       fail_range     // 1 code at a range end, 0 time-out
);

    // Step codes, shared with zardo_cal

    logic [11:0] elapsed;
    logic        searching;
    logic        expired;

    assign searching = step == STEP_TRIM || step == STEP_TERM || step == STEP_SWING;
    assign expired   = elapsed == {timeout, 4'h0};

    // Next step, past the codes that software forces
    function automatic logic [2:0] after(logic [2:0] current, logic skip_trim, logic skip_term,
                                         logic skip_swing);
        logic [2:0] next;
        next = current;
        if (next == STEP_IDLE)                  next = STEP_TRIM;
        else if (next < STEP_TRACK)             next = next + 3'd1;
        if (next == STEP_TRIM  && skip_trim)    next = STEP_TERM;
        if (next == STEP_TERM  && skip_term)    next = STEP_SWING;
        if (next == STEP_SWING && skip_swing)   next = STEP_TRACK;
        return next;
    endfunction

    always_ff @(posedge ckcal or negedge rst_n)
        if (!rst_n) begin
            step       <= STEP_IDLE;
            elapsed    <= '0;
            data_en    <= 1'b0;
            fail_step  <= 2'd0;
            fail_range <= 1'b0;
        end else if (restart) begin
            step       <= STEP_IDLE;
            elapsed    <= '0;
            data_en    <= 1'b0;
            fail_step  <= 2'd0;
            fail_range <= 1'b0;
        end else if (step == STEP_IDLE || (searching && done)) begin
            step    <= after(step, force_trim, force_term, force_swing);
            elapsed <= '0;
            data_en <= after(step, force_trim, force_term, force_swing) == STEP_TRACK;
        end else if (searching && (range_end || expired)) begin
            step       <= STEP_FAIL;
            fail_step  <= step[1:0];
            fail_range <= range_end;
        end else if (searching) begin
            elapsed <= elapsed + 12'd1;
        end

endmodule
