// ==============================================================================
// zardo_harness.svh : the logic's pins and its divider clock model
// ==============================================================================

    logic        rst_n;                 // unknown until the test drives it, as at power-up
    logic        cmpout    = 1'b0;
    logic [3:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we    = 1'b0;
    logic        word_sel  = 1'b0;
    logic [31:0] word      = '0;

    logic [15:0] reg_rdata;
    logic        ckword, cmpck;
    logic [7:0]  d;
    logic [5:0]  term, trim, main;
    logic [6:0]  swing;
    logic [3:0]  post;
    logic [2:0]  pre, cal_step;
    logic [1:0]  fail_step;
    logic        selterm, selcur, seltrim, data_en, cal_fail, fail_range;

    // Dividers: ck2g stands still at 0 while rst_n is low
    logic ck2g = 1'b0;
    always #0.25 ck2g = rst_n === 1'b1 ? !ck2g : 1'b0;

    zardo_digital dut (.*);
