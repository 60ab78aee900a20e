// ==============================================================================
// zardo_digital.sv : top of the ZARDO logic
// ==============================================================================

module zardo_digital #(
    // Presets from the link model's training at the typical corner
    parameter logic [5:0] LONG_MAIN  = 6'd34,
    parameter logic [3:0] LONG_POST  = 4'd14,
    parameter logic [2:0] LONG_PRE   = 3'd0,
    parameter logic [5:0] SHORT_MAIN = 6'd43,
    parameter logic [3:0] SHORT_POST = 4'd5,
    parameter logic [2:0] SHORT_PRE  = 3'd0
) (
    input  logic        ck2g,
    input  logic        rst_n,
    input  logic        cmpout,

    // Register port, sampled on the rising edge of cmpck
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // Word source: 0 PRBS7, 1 word[31:0] taken on the rising edge of ckword
    input  logic        word_sel,
    input  logic [31:0] word,
    output logic        ckword,

    // To the 8:2 tree, d[0] sent first
    output logic [7:0]  d,

    // To the output stage, replica and comparator
    output logic [5:0]  term,
    output logic [6:0]  swing,
    output logic [5:0]  trim,
    output logic        selterm,
    output logic        selcur,
    output logic        seltrim,
    output logic        cmpck,
    output logic [2:0]  pre,
    output logic [5:0]  main,
    output logic [3:0]  post,
    output logic        data_en,

    // Status
    output logic [2:0]  cal_step,
    output logic        cal_fail,
    output logic [1:0]  fail_step,
    output logic        fail_range
);

    // --------------------------------------------------------------------------
    // Reset synchroniser and clock dividers
    // --------------------------------------------------------------------------

    // The analog dividers that make ck2g are held by rst_n, so ck2g runs only
    // once rst_n is high. The logic is cleared at once by rst_n and released
    // two ck2g edges later, never the other way round.
    logic [1:0] rst2g_pipe;
    logic       rst2g_n;
    always_ff @(posedge ck2g or negedge rst_n)
        if (!rst_n) rst2g_pipe <= 2'b00;
        else        rst2g_pipe <= {rst2g_pipe[0], 1'b1};
    assign rst2g_n = rst2g_pipe[1];

    logic [3:0] divide;
    always_ff @(posedge ck2g or negedge rst2g_n)
        if (!rst2g_n) divide <= '0;
        else          divide <= divide + 4'd1;

    logic ckcal;
    assign ckword = divide[1];
    assign ckcal  = divide[3];
    assign cmpck  = ckcal;

    // Each divided domain leaves reset on its own clock
    logic [1:0] rstword_pipe, rstcal_pipe;
    logic       rstword_n, rstcal_n;
    always_ff @(posedge ckword or negedge rst2g_n)
        if (!rst2g_n) rstword_pipe <= 2'b00;
        else          rstword_pipe <= {rstword_pipe[0], 1'b1};
    always_ff @(posedge ckcal or negedge rst2g_n)
        if (!rst2g_n) rstcal_pipe <= 2'b00;
        else          rstcal_pipe <= {rstcal_pipe[0], 1'b1};
    assign rstword_n = rstword_pipe[1];
    assign rstcal_n  = rstcal_pipe[1];

    // --------------------------------------------------------------------------
    // Data path
    // --------------------------------------------------------------------------

    logic [31:0] prbs_word;
    zardo_prbs7 prbs (
        .ckword (ckword),
        .rst_n  (rstword_n),
        .word   (prbs_word)
    );

    zardo_serializer serializer (
        .ck2g      (ck2g),
        .ckword    (ckword),
        .rst2g_n   (rst2g_n),
        .rstword_n (rstword_n),
        .load      (divide[1:0] == 2'b11),
        .word      (word_sel ? word : prbs_word),
        .d         (d)
    );

    // --------------------------------------------------------------------------
    // Calibration
    // --------------------------------------------------------------------------

    logic       restart, track_en;
    logic [2:0] band_term, band_swing;
    logic [7:0] timeout;
    logic       force_term, force_swing, force_trim;
    logic [5:0] force_term_code, force_trim_code;
    logic [6:0] force_swing_code;
    logic [2:0] step;
    logic       done, range_end;
    logic [5:0] trim_centre;

    zardo_regs #(
        .LONG_MAIN  (LONG_MAIN),
        .LONG_POST  (LONG_POST),
        .LONG_PRE   (LONG_PRE),
        .SHORT_MAIN (SHORT_MAIN),
        .SHORT_POST (SHORT_POST),
        .SHORT_PRE  (SHORT_PRE)
    ) regs (
        .ckcal            (ckcal),
        .rst_n            (rstcal_n),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_we           (reg_we),
        .reg_rdata        (reg_rdata),
        .cal_step         (cal_step),
        .data_en          (data_en),
        .fail_step        (fail_step),
        .fail_range       (fail_range),
        .term             (term),
        .swing            (swing),
        .trim_centre      (trim_centre),
        .main             (main),
        .post             (post),
        .pre              (pre),
        .restart          (restart),
        .track_en         (track_en),
        .band_term        (band_term),
        .band_swing       (band_swing),
        .timeout          (timeout),
        .force_term       (force_term),
        .force_swing      (force_swing),
        .force_trim       (force_trim),
        .force_term_code  (force_term_code),
        .force_swing_code (force_swing_code),
        .force_trim_code  (force_trim_code)
    );

    zardo_sequencer sequencer (
        .ckcal       (ckcal),
        .rst_n       (rstcal_n),
        .restart     (restart),
        .timeout     (timeout),
        .force_trim  (force_trim),
        .force_term  (force_term),
        .force_swing (force_swing),
        .done        (done),
        .range_end   (range_end),
        .step        (step),
        .data_en     (data_en),
        .fail_step   (fail_step),
        .fail_range  (fail_range)
    );

    zardo_cal cal (
        .ckcal            (ckcal),
        .rst_n            (rstcal_n),
        .cmpout           (cmpout),
        .step             (step),
        .track_en         (track_en),
        .band_term        (band_term),
        .band_swing       (band_swing),
        .force_term       (force_term),
        .force_swing      (force_swing),
        .force_trim       (force_trim),
        .force_term_code  (force_term_code),
        .force_swing_code (force_swing_code),
        .force_trim_code  (force_trim_code),
        .done             (done),
        .range_end        (range_end),
        .active           (cal_step),
        .term             (term),
        .swing            (swing),
        .trim             (trim),
        .trim_centre      (trim_centre),
        .seltrim          (seltrim),
        .selterm          (selterm),
        .selcur           (selcur)
    );

    assign cal_fail = fail_step != 2'd0;

endmodule
