// Word alignment that slips one bit at a time until the marker is read twice running.
`timescale 1ps/1ps

module word_align #(
    parameter logic [15:0] MARKER       = 16'h4f1a,
    parameter int          SETTLE_WORDS = 2
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic        valid,
    input  logic [15:0] data,
    output logic [3:0]  slip,
    output logic        aligned
);
    logic [2:0] wait_words;
    logic       matched_once;
    logic       searching;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            slip         <= '0;
            aligned      <= 1'b0;
            wait_words   <= '0;
            matched_once <= 1'b0;
            searching    <= 1'b0;
        end else if (start) begin
            aligned      <= 1'b0;
            wait_words   <= 3'(SETTLE_WORDS);
            matched_once <= 1'b0;
            searching    <= 1'b1;
        end else if (searching && valid) begin
            if (wait_words != 3'd0) begin
                wait_words <= wait_words - 3'd1;
            end else if (data == MARKER) begin
                matched_once <= 1'b1;
                if (matched_once) begin
                    aligned   <= 1'b1;
                    searching <= 1'b0;
                end
            end else begin
                slip         <= slip + 4'd1;
                matched_once <= 1'b0;
                wait_words   <= 3'(SETTLE_WORDS);
            end
        end
    end
endmodule
