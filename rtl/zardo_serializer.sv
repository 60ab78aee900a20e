// ==============================================================================
// zardo_serializer.sv : 32:8 serializer at 2 GHz
// ==============================================================================

module zardo_serializer (
    input  logic        ck2g,
    input  logic        ckword,
    input  logic        rst2g_n,
    input  logic        rstword_n,
    input  logic        load,
    input  logic [31:0] word,
    output logic [7:0]  d
);

    logic [31:0] held;
    logic [23:0] rest;

    // Word register
    always_ff @(posedge ckword or negedge rstword_n)
        if (!rstword_n) held <= '0;
        else            held <= word;

    // Byte shifter. load is high in the ck2g cycle that ends two cycles after
    // ckword rises, so held has been stable for one cycle when it is taken.
    always_ff @(posedge ck2g or negedge rst2g_n)
        if (!rst2g_n) begin
            d    <= '0;
            rest <= '0;
        end else if (load) begin
            d    <= held[7:0];
            rest <= held[31:8];
        end else begin
            d    <= rest[7:0];
            rest <= {8'h00, rest[23:8]};
        end

endmodule
