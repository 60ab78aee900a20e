// ==============================================================================
// zardo_reset_tb.sv : Icarus reset test, no unknown output after reset
// ==============================================================================

module zardo_reset_tb;

    `include "zardo_harness.svh"

    // --------------------------------------------------------------------------
    // Comparator model
    // --------------------------------------------------------------------------

    // Integer plant in half trim steps: offset 3.5 steps, termination target
    // 37.5 codes, swing target 70.5 codes
    function automatic logic decide(logic [2:0] select, logic [5:0] term_code, logic [6:0] swing_code,
                                    logic [5:0] trim_code);
        int threshold;
        threshold = trim_code[5] ? -int'(trim_code[4:0]) : int'(trim_code[4:0]);
        case (select)
            3'b010:  return 2 * int'(term_code)  - 75  + 7 - 2 * threshold > 0;
            3'b100:  return 2 * int'(swing_code) - 141 + 7 - 2 * threshold > 0;
            default: return 7 - 2 * threshold > 0;
        endcase
    endfunction

    logic decision;
    always @(posedge cmpck) begin
        decision = decide({selcur, selterm, seltrim}, term, swing, trim);
        #1 cmpout = decision;
    end

    // --------------------------------------------------------------------------
    // Unknown outputs
    // --------------------------------------------------------------------------

    wire [99:0] outputs = {reg_rdata, ckword, cmpck, d, term, swing, trim, selterm, selcur, seltrim,
                           pre, main, post, data_en, cal_step, cal_fail, fail_step, fail_range};

    logic armed = 1'b0;
    int   unknown = 0;
    int   changes = 0;

    always @(outputs or armed)
        if (armed) begin
            changes++;
            if ($isunknown(outputs)) begin
                unknown++;
                if (unknown <= 10)
                    $display("unknown output at %0.3f ns: %b", $realtime, outputs);
            end
        end

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    int data_en_ns = -1;

    initial begin
        // Power-up: rst_n low with the dividers stopped
        #5 rst_n = 1'b0;
        #1 armed = 1'b1;
        #500;
        if (ck2g !== 1'b0 || cmpck !== 1'b0) begin
            $display("clock running in reset");
            unknown++;
        end

        // Release, then wait for data enabled
        rst_n = 1'b1;
        fork
            begin
                wait (data_en === 1'b1);
                data_en_ns = int'($realtime) - 506;
            end
            #20000;
        join_any
        disable fork;

        // Warm reset while tracking, then data enabled again
        #2000 rst_n = 1'b0;
        #200  rst_n = 1'b1;
        fork
            wait (data_en === 1'b1);
            #20000;
        join_any
        disable fork;
        #2000;

        $display("reset test: unknown = %0d, output changes = %0d, data_en after %0d ns, codes %0d %0d %0d",
                 unknown, changes, data_en_ns, term, swing, trim);
        if (unknown == 0 && data_en_ns >= 0 && data_en === 1'b1 && term == 37 && swing == 70)
            $display("reset test: pass");
        else
            $display("reset test: FAIL");
        $finish;
    end

endmodule
