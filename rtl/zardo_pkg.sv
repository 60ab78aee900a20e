// ==============================================================================
// zardo_pkg.sv : bring-up steps shared by the logic's modules
// ==============================================================================

package zardo_pkg;

    localparam logic [2:0] STEP_IDLE  = 3'd0;
    localparam logic [2:0] STEP_TRIM  = 3'd1;
    localparam logic [2:0] STEP_TERM  = 3'd2;
    localparam logic [2:0] STEP_SWING = 3'd3;
    localparam logic [2:0] STEP_TRACK = 3'd4;
    localparam logic [2:0] STEP_FAIL  = 3'd5;

endpackage
