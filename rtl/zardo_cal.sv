// ==============================================================================
// zardo_cal.sv : offset trim, code searches, tracking, comparator selects
// ==============================================================================

module zardo_cal
    import zardo_pkg::*;
#(
    parameter logic [5:0] TERM_RESET  = 6'd32,
    parameter logic [6:0] SWING_RESET = 7'd64
) (
    input  logic       ckcal,
    input  logic       rst_n,
    input  logic       cmpout,

    input  logic [2:0] step,
    input  logic       track_en,
    input  logic [2:0] band_term,
    input  logic [2:0] band_swing,
    input  logic       force_term,
    input  logic       force_swing,
    input  logic       force_trim,
    input  logic [5:0] force_term_code,
    input  logic [6:0] force_swing_code,
    input  logic [5:0] force_trim_code,

    output logic       done,
    output logic       range_end,
    output logic [2:0] active,
    output logic [5:0] term,
    output logic [6:0] swing,
    output logic [5:0] trim,
    output logic [5:0] trim_centre,
    output logic       seltrim,
    output logic       selterm,
    output logic       selcur
);

    // Step codes, shared with zardo_sequencer

    typedef enum logic [2:0] {
        SEARCH, VERIFY_KEEP, VERIFY_FLIP, CHECK_END, FINISHED, AT_END
    } phase_t;

    // Trim codes at either end, sign-magnitude
    localparam logic [5:0] TRIM_LOWEST  = 6'b111111;
    localparam logic [5:0] TRIM_HIGHEST = 6'b011111;

    // --------------------------------------------------------------------------
    // Comparator capture
    // --------------------------------------------------------------------------

    // The comparator fires on the rising edge of cmpck (ckcal) and its latch
    // holds the decision until the next one. The falling edge takes it, which
    // leaves half a period for the StrongARM and latch to resolve and half a
    // period of hold.
    logic decision;
    always_ff @(negedge ckcal or negedge rst_n)
        if (!rst_n) decision <= 1'b0;
        else        decision <= cmpout;

    // --------------------------------------------------------------------------
    // Dead-band thresholds
    // --------------------------------------------------------------------------

    function automatic logic [5:0] trim_offset(logic [5:0] centre, logic [2:0] band, logic up);
        logic signed [7:0] value;
        value = centre[5] ? -$signed({3'b000, centre[4:0]}) : $signed({3'b000, centre[4:0]});
        value = up ? value + $signed({5'd0, band}) : value - $signed({5'd0, band});
        if (value > 8'sd31)  value = 8'sd31;
        if (value < -8'sd31) value = -8'sd31;
        return value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
    endfunction

    logic [5:0] term_high, term_low, swing_high, swing_low;
    assign term_high  = trim_offset(trim_centre, band_term, 1'b1);
    assign term_low   = trim_offset(trim_centre, band_term, 1'b0);
    assign swing_high = trim_offset(trim_centre, band_swing, 1'b1);
    assign swing_low  = trim_offset(trim_centre, band_swing, 1'b0);

    // --------------------------------------------------------------------------
    // Search state
    // --------------------------------------------------------------------------

    phase_t     phase;
    logic       waiting;      // trial set, the comparator fires on the next edge
    logic       first;        // trim step: the comparison at trim 0 is still to come
    logic [2:0] bit_index;
    logic [6:0] code;         // code under test, the trim magnitude in bits 4:0
    logic       sign;         // trim sign, from the first decision
    logic       keep_level;   // decision that keeps a bit
    logic       expect_flip;  // decision that shows the comparator alive at a range end
    logic [6:0] code_max;
    logic [2:0] top_bit;
    logic       searching;
    logic       testing;
    logic [5:0] term_held;
    logic [6:0] swing_held;
    logic [5:0] trim_held;

    always_comb
        case (active)
            STEP_TRIM: begin code_max = 7'd31;  top_bit = 3'd4; end
            STEP_TERM: begin code_max = 7'd63;  top_bit = 3'd5; end
            default:   begin code_max = 7'd127; top_bit = 3'd6; end
        endcase

    assign searching = active == STEP_TRIM || active == STEP_TERM || active == STEP_SWING;
    assign testing   = searching && phase != FINISHED && phase != AT_END;
    assign done      = phase == FINISHED && active == step;
    assign range_end = phase == AT_END && active == step;

    // Codes: the code under test, else the held one; overrides win
    assign term  = force_term  ? force_term_code
                 : testing && active == STEP_TERM  ? code[5:0] : term_held;
    assign swing = force_swing ? force_swing_code
                 : testing && active == STEP_SWING ? code : swing_held;
    assign trim  = testing && active == STEP_TRIM  ? {sign, code[4:0]} : trim_held;

    // Search bit kept or dropped, then the bracket checks, on the decision in hand
    logic [6:0] kept;
    assign kept = decision == keep_level ? code : code & ~(7'd1 << bit_index);

    logic bracket_low, at_end, retry;
    assign bracket_low = decision == keep_level && code < code_max;
    assign at_end      = active != STEP_TRIM && (decision == keep_level || code == 7'd0);
    assign retry       = phase == VERIFY_KEEP && !bracket_low && !at_end
                      || phase == VERIFY_FLIP && decision == keep_level
                      || phase == CHECK_END && decision != expect_flip;

    // --------------------------------------------------------------------------
    // Tracking pipeline
    // --------------------------------------------------------------------------

    // Slots 0-3 compare the termination, 4-7 the swing, even slots on the
    // upper threshold. A decision belongs to the slot set two edges earlier.
    logic [2:0] slot, slot_taken, slot_next;
    logic       live, live_taken;
    logic       all_high, all_low;
    logic       agree_high, agree_low;

    assign slot_next  = slot + 3'd1;
    assign agree_high = (slot_taken[1:0] == 2'd0 || all_high) && decision;
    assign agree_low  = (slot_taken[1:0] == 2'd0 || all_low) && !decision;

    // --------------------------------------------------------------------------
    // Sequencing
    // --------------------------------------------------------------------------

    always_ff @(posedge ckcal or negedge rst_n)
        if (!rst_n) begin
            active      <= STEP_IDLE;
            phase       <= SEARCH;
            waiting     <= 1'b0;
            first       <= 1'b0;
            bit_index   <= '0;
            code        <= '0;
            sign        <= 1'b0;
            keep_level  <= 1'b0;
            expect_flip <= 1'b0;
            term_held   <= TERM_RESET;
            swing_held  <= SWING_RESET;
            trim_held   <= 6'd0;
            trim_centre <= 6'd0;
            seltrim     <= 1'b1;
            selterm     <= 1'b0;
            selcur      <= 1'b0;
            slot        <= '0;
            slot_taken  <= '0;
            live        <= 1'b0;
            live_taken  <= 1'b0;
            all_high    <= 1'b0;
            all_low     <= 1'b0;
        end else begin

            // New step: selects and first trial
            if (step != active) begin
                active     <= step;
                phase      <= SEARCH;
                waiting    <= 1'b1;
                first      <= step == STEP_TRIM;
                sign       <= 1'b0;
                keep_level <= 1'b0;
                live       <= step == STEP_TRACK;
                live_taken <= 1'b0;
                slot       <= 3'd0;
                seltrim    <= !(step == STEP_TERM || step == STEP_SWING || step == STEP_TRACK);
                selterm    <= step == STEP_TERM || step == STEP_TRACK;
                selcur     <= step == STEP_SWING;
                trim_held  <= step == STEP_TRACK ? term_high : trim_centre;
                case (step)
                    STEP_TRIM:  begin code <= 7'd0;  bit_index <= 3'd4; end
                    STEP_TERM:  begin code <= 7'd32; bit_index <= 3'd5; end
                    STEP_SWING: begin code <= 7'd64; bit_index <= 3'd6; end
                    default:    code <= 7'd0;
                endcase
                if (step == STEP_FAIL)
                    swing_held <= SWING_RESET;

            // Searches: one comparison every two edges
            end else if (searching && phase != FINISHED && phase != AT_END) begin
                waiting <= !waiting;
                if (!waiting) begin
                    if (retry) begin
                        phase     <= SEARCH;
                        first     <= active == STEP_TRIM;
                        sign      <= 1'b0;
                        code      <= active == STEP_TRIM ? 7'd0 : 7'd1 << top_bit;
                        bit_index <= top_bit;
                        trim_held <= trim_centre;
                    end else
                        case (phase)
                            SEARCH:
                                if (first) begin
                                    first      <= 1'b0;
                                    keep_level <= decision;
                                    sign       <= !decision;
                                    code       <= 7'd16;
                                end else if (bit_index == 3'd0) begin
                                    code  <= kept;
                                    phase <= VERIFY_KEEP;
                                end else begin
                                    code      <= kept | (7'd1 << (bit_index - 3'd1));
                                    bit_index <= bit_index - 3'd1;
                                end

                            // Bracket the code between two neighbours that decide apart
                            VERIFY_KEEP:
                                if (bracket_low) begin
                                    phase <= VERIFY_FLIP;
                                    code  <= code + 7'd1;
                                end else begin
                                    // Range end: a comparator that the whole trim moves is alive
                                    phase       <= CHECK_END;
                                    expect_flip <= decision == keep_level;
                                    trim_held   <= decision == keep_level ? TRIM_LOWEST : TRIM_HIGHEST;
                                end

                            VERIFY_FLIP: begin
                                phase <= FINISHED;
                                code  <= code - 7'd1;
                                case (active)
                                    STEP_TRIM: begin
                                        trim_centre <= {sign, code[4:0] - 5'd1};
                                        trim_held   <= {sign, code[4:0] - 5'd1};
                                    end
                                    STEP_TERM: term_held  <= code[5:0] - 6'd1;
                                    default:   swing_held <= code - 7'd1;
                                endcase
                            end

                            default: begin
                                phase     <= AT_END;
                                trim_held <= trim_centre;
                            end
                        endcase
                end

            // Tracking: one comparison every edge
            end else if (active == STEP_TRACK) begin
                slot       <= slot_next;
                slot_taken <= slot;
                live_taken <= live;
                selterm    <= !slot_next[2];
                selcur     <= slot_next[2];
                case ({slot_next[2], slot_next[0]})
                    2'b00:   trim_held <= term_high;
                    2'b01:   trim_held <= term_low;
                    2'b10:   trim_held <= swing_high;
                    default: trim_held <= swing_low;
                endcase

                if (live_taken) begin
                    all_high <= agree_high;
                    all_low  <= agree_low;
                    if (slot_taken[1:0] == 2'd3 && track_en) begin
                        if (!slot_taken[2]) begin
                            if (agree_high && term_held != 6'd0)        term_held <= term_held - 6'd1;
                            else if (agree_low && term_held != 6'd63)   term_held <= term_held + 6'd1;
                        end else begin
                            if (agree_high && swing_held != 7'd0)       swing_held <= swing_held - 7'd1;
                            else if (agree_low && swing_held != 7'd127) swing_held <= swing_held + 7'd1;
                        end
                    end
                end
            end

            // Overrides also load the held codes, so tracking resumes from them
            if (force_term)  term_held   <= force_term_code;
            if (force_swing) swing_held  <= force_swing_code;
            if (force_trim)  trim_centre <= force_trim_code;
        end

endmodule
