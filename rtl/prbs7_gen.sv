// PRBS7 (x^7 + x^6 + 1) generator, sixteen bits a word, bit 0 sent first.
`timescale 1ps/1ps

module prbs7_gen (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        advance,
    output logic [15:0] word
);
    // The state holds the next seven bits to send, seeded with ones as the
    // lane bench's generator is, so the sequence starts with seven ones.
    logic [6:0]  state;
    logic [22:0] bits;

    function automatic logic [22:0] extend(input logic [6:0] seed);
        logic [22:0] sequence_bits;
        sequence_bits = {16'd0, seed};
        for (int n = 7; n < 23; n++)
            sequence_bits[n] = sequence_bits[n-7] ^ sequence_bits[n-6];
        return sequence_bits;
    endfunction

    assign bits = extend(state);

    assign word = bits[15:0];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            state <= 7'h7f;
        else if (advance)
            state <= bits[22:16];
    end
endmodule
