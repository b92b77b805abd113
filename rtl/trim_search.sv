// Successive-approximation offset trim of the four slicers with their inputs tied to vref.
`timescale 1ps/1ps

module trim_search #(
    parameter int SETTLE_WORDS = 10,   // trim change to counted samples, through model and pipeline
    parameter int COUNT_WORDS  = 8     // eight samples of one slicer a word
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic        valid,
    input  logic [3:0]  d0_ones,
    input  logic [3:0]  d1_ones,
    input  logic [3:0]  late0_ones,
    input  logic [3:0]  early1_ones,
    output logic [23:0] trims,         // D0, E0, D1, E1 from bit 0
    output logic        done,
    output logic [3:0]  flags          // D0, E0, D1, E1: search ended at 0 or 63
);
    localparam int HALF       = COUNT_WORDS * 8 / 2;
    localparam int COUNT_BITS = $clog2(COUNT_WORDS * 8 + 1);
    localparam int WORD_BITS  = $clog2((SETTLE_WORDS > COUNT_WORDS ? SETTLE_WORDS : COUNT_WORDS) + 1);

    logic [5:0] found_d0, found_e0, found_d1, found_e1;
    logic [5:0] trial;
    logic [1:0] slicer;                // search order D0, D1, E0, E1
    logic [2:0] bit_index;
    logic       counting;
    logic [WORD_BITS-1:0]  word_count;
    logic [COUNT_BITS-1:0] ones;
    logic [3:0] sample_ones;
    logic [5:0] decided;
    logic       keep;
    logic       busy;
    logic       refining;          // one more trial at the code above the result
    logic [COUNT_BITS-1:0] kept_ones;   // count of the last trial that was kept
    logic [5:0] nearest;
    logic [COUNT_BITS-1:0] below_distance;
    logic       above_nearer, under_nearer;

    // SAMPLES OF THE SLICER UNDER SEARCH
    // The edge slicers are read through the votes, so D0 and D1 are parked
    // at the ends (D0 = 0, D1 = 1) which make late0 equal E0 and early1 E1.
    always_comb begin
        case (slicer)
            2'd0:    sample_ones = d0_ones;
            2'd1:    sample_ones = d1_ones;
            2'd2:    sample_ones = late0_ones;
            default: sample_ones = early1_ones;
        endcase

        trims = {found_e1, found_d1, found_e0, found_d0};
        if (busy) begin
            case (slicer)
                2'd0: trims[5:0] = trial;
                2'd1: trims[17:12] = trial;
                2'd2: begin
                    trims[5:0]   = 6'd63;
                    trims[17:12] = 6'd0;
                    trims[11:6]  = trial;
                end
                default: begin
                    trims[5:0]   = 6'd63;
                    trims[17:12] = 6'd0;
                    trims[23:18] = trial;
                end
            endcase
        end

        keep    = ones > COUNT_BITS'(HALF);
        decided = keep ? trial : trial & ~(6'd1 << bit_index);

        // The approximation ends on the highest code that reads mostly ones.
        // The code above it is tried once more, and the one whose count lies
        // nearer half is kept, so the residual is at most half a step.
        // Both sides of the absolute value are compared at once and chosen
        // after, to shorten the path from the count into the found trims.
        below_distance = kept_ones - COUNT_BITS'(HALF);
        above_nearer   = ones - COUNT_BITS'(HALF) < below_distance;
        under_nearer   = COUNT_BITS'(HALF) - ones < below_distance;
        nearest        = (ones > COUNT_BITS'(HALF) ? above_nearer : under_nearer) ? trial : trial - 6'd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            found_d0   <= 6'd32;
            found_e0   <= 6'd32;
            found_d1   <= 6'd32;
            found_e1   <= 6'd32;
            trial      <= 6'd32;
            slicer     <= '0;
            bit_index  <= 3'd5;
            counting   <= 1'b0;
            word_count <= '0;
            ones       <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            flags      <= '0;
            refining   <= 1'b0;
            kept_ones  <= '0;
        end else if (start) begin
            trial      <= 6'd32;
            slicer     <= '0;
            bit_index  <= 3'd5;
            counting   <= 1'b0;
            word_count <= '0;
            ones       <= '0;
            busy       <= 1'b1;
            done       <= 1'b0;
            flags      <= '0;
            refining   <= 1'b0;
            kept_ones  <= '0;
        end else if (busy && valid) begin
            if (!counting) begin
                word_count <= word_count + 1'b1;
                if (word_count == WORD_BITS'(SETTLE_WORDS - 1)) begin
                    counting   <= 1'b1;
                    word_count <= '0;
                    ones       <= '0;
                end
            end else if (word_count != WORD_BITS'(COUNT_WORDS)) begin
                word_count <= word_count + 1'b1;
                ones       <= ones + COUNT_BITS'(sample_ones);
            end else begin
                counting   <= 1'b0;
                word_count <= '0;
                if (keep && !refining)
                    kept_ones <= ones;
                if (!refining && bit_index != 3'd0) begin
                    bit_index <= bit_index - 3'd1;
                    trial     <= decided | (6'd1 << (bit_index - 3'd1));
                end else if (!refining && decided != 6'd0 && decided != 6'd63) begin
                    refining <= 1'b1;
                    trial    <= decided + 6'd1;
                end else begin
                    refining <= 1'b0;
                    case (slicer)
                        2'd0: found_d0 <= refining ? nearest : decided;
                        2'd1: found_d1 <= refining ? nearest : decided;
                        2'd2: found_e0 <= refining ? nearest : decided;
                        default: found_e1 <= refining ? nearest : decided;
                    endcase
                    if (!refining)
                        case (slicer)
                            2'd0: flags[0] <= 1'b1;
                            2'd1: flags[2] <= 1'b1;
                            2'd2: flags[1] <= 1'b1;
                            default: flags[3] <= 1'b1;
                        endcase
                    bit_index <= 3'd5;
                    trial     <= 6'd32;
                    slicer    <= slicer + 2'd1;
                    if (slicer == 2'd3) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end
endmodule
