// ==============================================================================
// zardo_prbs7.sv : PRBS7 word generator, 32 bits a word
// ==============================================================================

module zardo_prbs7 (
    input  logic        ckword,
    input  logic        rst_n,
    output logic [31:0] word
);

    logic [6:0] state;
    logic [6:0] state_next;

    // x^7 + x^6 + 1, newest bit in state[0]; word bit 0 is sent first
    function automatic logic [38:0] advance(logic [6:0] start);
        logic [6:0]  lfsr;
        logic [31:0] bits;
        lfsr = start;
        for (int i = 0; i < 32; i++) begin
            bits[i] = lfsr[6] ^ lfsr[5];
            lfsr    = {lfsr[5:0], bits[i]};
        end
        return {lfsr, bits};
    endfunction

    assign {state_next, word} = advance(state);

    always_ff @(posedge ckword or negedge rst_n)
        if (!rst_n) state <= 7'h7F;
        else        state <= state_next;

endmodule
