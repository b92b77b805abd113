// Second-order bang-bang loop filter with a 22-bit phase accumulator, a saturating integral and a one-word step pipeline.
`timescale 1ps/1ps

module loop_filter (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       load,          // P from start_code, I cleared, pending step dropped
    input  logic [5:0] start_code,
    input  logic       update,        // one core word of votes
    input  logic       quarter_step,  // one code up, votes ignored, I cleared, pending step dropped
    input  logic [4:0] late,
    input  logic [4:0] early,
    input  logic [3:0] kp,            // 4..12
    input  logic [3:0] ki,            // 8..12, kp + ki <= 16
    output logic [5:0] code
);
    localparam logic [21:0] ONE_CODE   = 22'h010000;
    localparam logic [23:0] I_MAX      = 24'h7fffff;
    localparam logic [23:0] I_MIN      = 24'h800000;
    localparam logic [24:0] ABOVE_BIAS = 25'h1feffff;  // -65537
    localparam logic [24:0] BELOW_BIAS = 25'h0010000;  // 65536

    logic [21:0]        phase;              // 6 integer and 16 fractional code bits
    logic signed [23:0] integral;           // 2^-16 code
    logic signed [5:0]  vote;
    logic signed [21:0] vote_scaled;        // vote * 2^16
    logic [4:0]         gain_sum;
    logic               voted;

    logic signed [17:0] proportional_term;  // vote * 2^(16 - kp), at most 2^16
    logic signed [9:0]  integral_term;      // vote * 2^(16 - kp - ki), at most 2^8

    logic               step_pending;
    logic signed [18:0] vote_step;          // both vote terms
    logic signed [9:0]  integral_step;

    logic [24:0]        integral_wide, integral_step_wide, vote_step_wide;
    logic [24:0]        integral_sum;
    logic               integral_high;
    logic               integral_low;
    logic [23:0]        integral_next;
    logic [24:0]        total_sum, total_carry;
    logic [24:0]        above_sum, above_carry;
    logic [24:0]        below_sum, below_carry;
    logic               step_above;
    logic               step_below;
    logic [21:0]        free_sum, free_carry;
    logic [21:0]        phase_free, phase_up, phase_down, phase_step;

    function automatic logic top_bit(logic [24:0] a, logic [24:0] b);
        return 1'((a + b) >> 24);
    endfunction

    function automatic logic [24:0] majority(logic [24:0] a, logic [24:0] b, logic [24:0] c);
        return a & b | a & c | b & c;
    endfunction

    // VOTES AND SHIFTS
    // Both shifts are right shifts of the vote times 2^16, by kp and by kp + ki,
    // so the shifters start from the gain bits without a subtraction. The
    // register block keeps kp + ki at 16 or less, so no shift ever wraps.
    assign vote        = {1'b0, early} - {1'b0, late};
    assign vote_scaled = {vote, 16'd0};
    assign gain_sum    = {1'b0, kp} + {1'b0, ki};
    assign voted       = late != 5'd0 || early != 5'd0;

    assign proportional_term = 18'(vote_scaled >>> kp);
    assign integral_term     = 10'(vote_scaled >>> gain_sum);

    // STEP PIPELINE
    // A word's steps are registered in its own cycle and applied in the next.
    // The two vote terms are added here, which takes one adder level and the
    // sign fan-out of two terms out of the update. The step registers hold
    // data only, so they have no reset.
    always_ff @(posedge clk) begin
        vote_step     <= 19'(proportional_term) + 19'(integral_term);
        integral_step <= integral_term;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            step_pending <= 1'b0;
        else
            step_pending <= update && voted && !load && !quarter_step;
    end

    assign integral_wide          = {{1{integral[23]}}, integral};
    assign integral_step_wide     = {{15{integral_step[9]}}, integral_step};
    assign vote_step_wide         = {{6{vote_step[18]}}, vote_step};

    // INTEGRAL
    assign integral_sum  = integral_wide + integral_step_wide;
    assign integral_high = integral_sum[24:23] == 2'b01;
    assign integral_low  = integral_sum[24:23] == 2'b10;
    assign integral_next = integral_high ? I_MAX : integral_low ? I_MIN : integral_sum[23:0];

    // STEP LIMITS
    // The unsaturated step, integral plus both vote terms, fits 25 bits while
    // the integral is in range, and it is only used then. A saturated integral
    // clamps the step the same way, because the proportional term is at most
    // 2^16. Both limits are tested on the carry-save form of the step.
    assign total_sum   = integral_wide ^ vote_step_wide;
    assign total_carry = (integral_wide & vote_step_wide) << 1;

    assign above_sum   = total_sum ^ total_carry ^ ABOVE_BIAS;
    assign above_carry = majority(total_sum, total_carry, ABOVE_BIAS) << 1;
    assign step_above  = !top_bit(above_sum, above_carry);

    assign below_sum   = total_sum ^ total_carry ^ BELOW_BIAS;
    assign below_carry = majority(total_sum, total_carry, BELOW_BIAS) << 1;
    assign step_below  = top_bit(below_sum, below_carry);

    // PHASE CANDIDATES
    assign free_sum    = phase ^ total_sum[21:0] ^ total_carry[21:0];
    assign free_carry  = 22'(majority(25'(phase), total_sum, total_carry) << 1);
    assign phase_free  = free_sum + free_carry;
    assign phase_up    = phase + ONE_CODE;
    assign phase_down  = phase - ONE_CODE;

    assign phase_step = integral_high || (!integral_low && step_above) ? phase_up
                      : integral_low || step_below                     ? phase_down
                      :                                                  phase_free;

    // STATE
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase    <= '0;
            integral <= '0;
        end else if (load) begin
            phase    <= {start_code, 16'd0};
            integral <= '0;
        end else if (quarter_step) begin
            phase    <= phase_up;
            integral <= '0;
        end else if (step_pending) begin
            phase    <= phase_step;
            integral <= integral_next;
        end
    end

    assign code = phase[21:16];
endmodule
