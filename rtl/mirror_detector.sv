// Mirror detector that turns the code by a quarter when acquisition sits at the mirror phase or hears no vote.
`timescale 1ps/1ps

module mirror_detector #(
    parameter int WINDOW_WORDS = 64,
    parameter int ERROR_WORDS  = 32,   // more than this many words with errors
    parameter int STILL_CODES  = 2
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       active,          // ACQUIRE only
    input  logic       valid,
    input  logic       voted,           // L + E > 0 in this word
    input  logic       error_checked,
    input  logic       word_error,
    input  logic [5:0] code,
    output logic       quarter_step,    // with valid, sixteen words running
    output logic [7:0] quarter_turns
);
    logic [6:0] word_count;
    logic [6:0] error_words;
    logic [6:0] vote_words;
    logic [5:0] window_code;
    logic [5:0] farthest;
    logic [3:0] steps_left;
    logic       stepping;
    logic [5:0] offset;
    logic [5:0] backward;
    logic [5:0] distance;
    logic       further;
    logic       still;
    logic       window_end;
    logic       turn;

    always_comb begin
        // Both directions are subtracted and compared at once, and the sign
        // of the offset picks one after, to shorten the path from the code.
        // The code is still when it equals one of the codes within
        // STILL_CODES of the window's, which needs no subtraction at all.
        offset       = code - window_code;
        backward     = window_code - code;
        distance     = offset[5] ? backward : offset;
        further      = offset[5] ? backward > farthest : offset > farthest;
        still        = 1'b0;
        for (int step = -STILL_CODES; step <= STILL_CODES; step++)
            still = still || code == window_code + 6'(step);
        quarter_step = active && stepping && valid;
        window_end   = active && !stepping && valid && word_count == 7'(WINDOW_WORDS - 1);
        turn         = (error_words + 7'(error_checked && word_error) > 7'(ERROR_WORDS)
                        && farthest <= 6'(STILL_CODES)
                        && still)
                    || (vote_words == 0 && !voted);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            word_count    <= '0;
            error_words   <= '0;
            vote_words    <= '0;
            window_code   <= '0;
            farthest      <= '0;
            steps_left    <= '0;
            stepping      <= 1'b0;
            quarter_turns <= '0;
        end else if (!active) begin
            word_count  <= '0;
            error_words <= '0;
            vote_words  <= '0;
            window_code <= code;
            farthest    <= '0;
            steps_left  <= '0;
            stepping    <= 1'b0;
        end else begin
            if (error_checked && word_error && !stepping)
                error_words <= error_words + 7'd1;

            if (quarter_step) begin
                steps_left <= steps_left - 4'd1;
                if (steps_left == 4'd1) begin
                    stepping    <= 1'b0;
                    word_count  <= '0;
                    error_words <= '0;
                    vote_words  <= '0;
                    window_code <= code + 6'd1;
                    farthest    <= '0;
                end
            end else if (window_end) begin
                word_count  <= '0;
                error_words <= '0;
                vote_words  <= '0;
                window_code <= code;
                farthest    <= '0;
                if (turn) begin
                    stepping      <= 1'b1;
                    steps_left    <= 4'd0;      // sixteen steps, counted down through zero
                    quarter_turns <= quarter_turns + 8'd1;
                end
            end else if (valid && !stepping) begin
                word_count <= word_count + 7'd1;
                if (voted)
                    vote_words <= vote_words + 7'd1;
                if (further)
                    farthest <= distance;
            end
        end
    end
endmodule
