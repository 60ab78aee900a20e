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

    // Bench clock, 8 GHz. Only its rising edges count, every 125 ps from time
    // 0; the 62.5 ps half period does not fit the 1 ps precision.
    logic ck8 = 1'b1;
    always begin
        #0.063 ck8 = 1'b0;
        #0.062 ck8 = 1'b1;
    end

    // Dividers by 2 and 2, as zardo_div2 makes ck4 and ck2g. Both stand at 0
    // while rst_n is low, and the first rising edge of ck8 after its release
    // sets both. Clearing div_en stops them where they are.
    logic div_en = 1'b1;
    logic ck4    = 1'b0;
    logic ck2g   = 1'b0;
    always @(posedge ck8)
        if (rst_n !== 1'b1) begin
            ck4  <= 1'b0;
            ck2g <= 1'b0;
        end else if (div_en) begin
            ck4 <= !ck4;
            if (!ck4) ck2g <= !ck2g;
        end

    zardo_digital dut (.*);
