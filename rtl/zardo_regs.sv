// ==============================================================================
// zardo_regs.sv : register port, presets, overrides and status
// ==============================================================================

module zardo_regs #(
    parameter logic [5:0] LONG_MAIN   = 6'd34,
    parameter logic [3:0] LONG_POST   = 4'd14,
    parameter logic [2:0] LONG_PRE    = 3'd0,
    parameter logic [5:0] SHORT_MAIN  = 6'd43,
    parameter logic [3:0] SHORT_POST  = 4'd5,
    parameter logic [2:0] SHORT_PRE   = 3'd0,
    // Dead bands in trim steps either side of the trimmed threshold, so a band
    // is 2 x band x trim LSB wide. A settled code cannot dither while one code
    // LSB moves ZQ by less than that. A termination LSB (1.2 to 1.5% of the
    // conductance) moves ZQ by 4/13 of ZQ per unit, at most 2.5 mV at 0.51 V,
    // under the 3 mV of band 1 at the finest trim LSB (1.5 mV). A swing LSB
    // (1 to 1.2% of the current) moves ZQ by at most 5.4 mV at 0.45 V, under
    // the 6 mV of band 2. A coarser trim LSB widens both bands.
    parameter logic [2:0] BAND_TERM   = 3'd1,
    parameter logic [2:0] BAND_SWING  = 3'd2,
    parameter logic [7:0] TIMEOUT     = 8'd16
) (
    input  logic        ckcal,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // Status
    input  logic [2:0]  cal_step,
    input  logic        data_en,
    input  logic [1:0]  fail_step,
    input  logic        fail_range,
    input  logic [5:0]  term,
    input  logic [6:0]  swing,
    input  logic [5:0]  trim_centre,

    // Taps
    output logic [5:0]  main,
    output logic [3:0]  post,
    output logic [2:0]  pre,

    // Calibration controls
    output logic        restart,
    output logic        track_en,
    output logic [2:0]  band_term,
    output logic [2:0]  band_swing,
    output logic [7:0]  timeout,
    output logic        force_term,
    output logic        force_swing,
    output logic        force_trim,
    output logic [5:0]  force_term_code,
    output logic [6:0]  force_swing_code,
    output logic [5:0]  force_trim_code
);

    // --------------------------------------------------------------------------
    // Addresses
    // --------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL     = 4'h0;
    localparam logic [3:0] ADDR_LONG     = 4'h1;
    localparam logic [3:0] ADDR_SHORT    = 4'h2;
    localparam logic [3:0] ADDR_TAPS     = 4'h3;
    localparam logic [3:0] ADDR_FTERM    = 4'h4;
    localparam logic [3:0] ADDR_FSWING   = 4'h5;
    localparam logic [3:0] ADDR_FTRIM    = 4'h6;
    localparam logic [3:0] ADDR_BAND     = 4'h7;
    localparam logic [3:0] ADDR_TIMEOUT  = 4'h8;
    localparam logic [3:0] ADDR_STATUS   = 4'h9;
    localparam logic [3:0] ADDR_CODES    = 4'hA;
    localparam logic [3:0] ADDR_TRIM     = 4'hB;

    localparam int TAP_UNITS_MAX = 48;

    // --------------------------------------------------------------------------
    // Storage
    // --------------------------------------------------------------------------

    logic [1:0]  preset_sel;
    logic [12:0] long_preset, short_preset, taps;   // {pre, post, main}
    logic        refused;

    function automatic logic [15:0] tap_field(logic [12:0] value);
        return {1'b0, value[12:10], value[9:6], 2'b00, value[5:0]};
    endfunction

    // A preset is taken only if its units fit the stage
    logic [12:0] written;
    logic        fits;
    assign written = {reg_wdata[14:12], reg_wdata[11:8], reg_wdata[5:0]};
    assign fits    = 7'(reg_wdata[5:0]) + 7'(reg_wdata[11:8]) + 7'(reg_wdata[14:12]) <= 7'(TAP_UNITS_MAX);

    always_ff @(posedge ckcal or negedge rst_n)
        if (!rst_n) begin
            restart          <= 1'b0;
            track_en         <= 1'b1;
            preset_sel       <= 2'd0;
            long_preset      <= {LONG_PRE, LONG_POST, LONG_MAIN};
            short_preset     <= {SHORT_PRE, SHORT_POST, SHORT_MAIN};
            taps             <= {3'd0, 4'd0, 6'd32};
            refused          <= 1'b0;
            force_term       <= 1'b0;
            force_swing      <= 1'b0;
            force_trim       <= 1'b0;
            force_term_code  <= 6'd32;
            force_swing_code <= 7'd64;
            force_trim_code  <= 6'd0;
            band_term        <= BAND_TERM;
            band_swing       <= BAND_SWING;
            timeout          <= TIMEOUT;
        end else begin
            restart <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    ADDR_CTRL: begin
                        restart    <= reg_wdata[0];
                        track_en   <= reg_wdata[1];
                        preset_sel <= reg_wdata[3:2];
                    end
                    ADDR_LONG, ADDR_SHORT, ADDR_TAPS: begin
                        refused <= !fits;
                        if (fits)
                            case (reg_addr)
                                ADDR_LONG:  long_preset  <= written;
                                ADDR_SHORT: short_preset <= written;
                                default:    taps         <= written;
                            endcase
                    end
                    ADDR_FTERM: begin
                        force_term      <= reg_wdata[15];
                        force_term_code <= reg_wdata[5:0];
                    end
                    ADDR_FSWING: begin
                        force_swing      <= reg_wdata[15];
                        force_swing_code <= reg_wdata[6:0];
                    end
                    ADDR_FTRIM: begin
                        force_trim      <= reg_wdata[15];
                        force_trim_code <= reg_wdata[5:0];
                    end
                    ADDR_BAND: begin
                        band_term  <= reg_wdata[2:0];
                        band_swing <= reg_wdata[6:4];
                    end
                    ADDR_TIMEOUT:
                        timeout <= reg_wdata[7:0];
                    default: ;
                endcase
        end

    // --------------------------------------------------------------------------
    // Tap weights
    // --------------------------------------------------------------------------

    logic [12:0] applied;
    always_comb
        case (preset_sel)
            2'd0:    applied = long_preset;
            2'd1:    applied = short_preset;
            default: applied = taps;
        endcase

    assign main = applied[5:0];
    assign post = applied[9:6];
    assign pre  = applied[12:10];

    // --------------------------------------------------------------------------
    // Read port, one ckcal cycle behind the address
    // --------------------------------------------------------------------------

    logic [15:0] long_field, short_field, taps_field;
    assign long_field  = tap_field(long_preset);
    assign short_field = tap_field(short_preset);
    assign taps_field  = tap_field(taps);

    logic [15:0] read_value;
    always_comb
        case (reg_addr)
            ADDR_CTRL:    read_value = {12'd0, preset_sel, track_en, 1'b0};
            ADDR_LONG:    read_value = long_field;
            ADDR_SHORT:   read_value = short_field;
            ADDR_TAPS:    read_value = taps_field;
            ADDR_FTERM:   read_value = {force_term, 9'd0, force_term_code};
            ADDR_FSWING:  read_value = {force_swing, 8'd0, force_swing_code};
            ADDR_FTRIM:   read_value = {force_trim, 9'd0, force_trim_code};
            ADDR_BAND:    read_value = {9'd0, band_swing, 1'b0, band_term};
            ADDR_TIMEOUT: read_value = {8'd0, timeout};
            ADDR_STATUS:  read_value = {8'd0, refused, fail_range, fail_step, data_en, cal_step};
            ADDR_CODES:   read_value = {1'b0, swing, 2'd0, term};
            ADDR_TRIM:    read_value = {10'd0, trim_centre};
            default:      read_value = 16'd0;
        endcase

    always_ff @(posedge ckcal or negedge rst_n)
        if (!rst_n) reg_rdata <= '0;
        else        reg_rdata <= read_value;

endmodule
