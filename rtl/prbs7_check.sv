// Self-synchronising PRBS7 checker that predicts each bit from the seven before it.
`timescale 1ps/1ps

module prbs7_check (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        valid,
    input  logic [15:0] word,
    output logic        checked,      // result below is for the word just taken
    output logic        word_error,
    output logic [4:0]  error_bits
);
    logic [6:0]  history;              // last seven bits received, bit 6 newest
    logic [22:0] bits;
    logic [15:0] mismatch;
    logic [4:0]  count;

    always_comb begin
        bits = {word, history};
        count = '0;
        for (int n = 0; n < 16; n++) begin
            mismatch[n] = bits[n+7] ^ bits[n] ^ bits[n+1];
            count = count + {4'd0, mismatch[n]};
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            history <= '0;
            checked <= 1'b0;
        end else begin
            checked <= valid;
            if (valid)
                history <= word[15:9];
        end
    end

    always_ff @(posedge clk)
        if (valid) begin
            word_error <= |mismatch;
            error_bits <= count;
        end
endmodule
