// ==============================================================================
// zardo_bench.sv : cocotb top, divider clock model and comparator sampling
// ==============================================================================

module zardo_bench;

    `include "zardo_harness.svh"

    // Comparator inputs as the StrongARM samples them on the rising edge of cmpck
    logic [5:0] seen_term, seen_trim;
    logic [6:0] seen_swing;
    logic [2:0] seen_select, seen_step;
    always @(posedge cmpck) begin
        seen_term   <= term;
        seen_swing  <= swing;
        seen_trim   <= trim;
        seen_select <= {selcur, selterm, seltrim};
        seen_step   <= cal_step;
    end

    // Last four bytes sent, the oldest in bits 7:0
    logic [31:0] sent;
    always @(posedge ck2g)
        sent <= {d, sent[31:8]};

endmodule
