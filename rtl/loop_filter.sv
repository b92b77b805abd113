// Second-order bang-bang loop filter with a 22-bit phase accumulator and a saturating integral.
`timescale 1ps/1ps

module loop_filter (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       load,          // P from start_code, I cleared
    input  logic [5:0] start_code,
    input  logic       update,        // one core word of votes
    input  logic       quarter_step,  // one code up, votes ignored, I cleared
    input  logic [4:0] late,
    input  logic [4:0] early,
    input  logic [3:0] kp,            // 4..12
    input  logic [3:0] ki,            // 8..12, kp + ki <= 16
    output logic [5:0] code
);
    localparam logic signed [31:0] I_MAX     = 32'sd8388607;
    localparam logic signed [31:0] I_MIN     = -32'sd8388608;
    localparam logic signed [31:0] STEP_MAX  = 32'sd65536;
    localparam logic signed [31:0] STEP_MIN  = -32'sd65536;

    logic [21:0]        phase;         // 6 integer and 16 fractional code bits
    logic signed [23:0] integral;      // 2^-16 code
    logic signed [31:0] vote;
    logic signed [31:0] integral_sum;
    logic signed [31:0] integral_next;
    logic signed [31:0] delta;
    logic [4:0]         integral_shift;
    logic [4:0]         proportional_shift;

    // ARITHMETIC
    always_comb begin
        vote               = 32'(signed'({1'b0, early})) - 32'(signed'({1'b0, late}));
        integral_shift     = 5'd16 - {1'b0, kp} - {1'b0, ki};
        proportional_shift = 5'd16 - {1'b0, kp};

        integral_sum = 32'(integral) + (vote <<< integral_shift);
        if (integral_sum > I_MAX)
            integral_next = I_MAX;
        else if (integral_sum < I_MIN)
            integral_next = I_MIN;
        else
            integral_next = integral_sum;

        delta = (vote <<< proportional_shift) + integral_next;
        if (delta > STEP_MAX)
            delta = STEP_MAX;
        else if (delta < STEP_MIN)
            delta = STEP_MIN;
    end

    // STATE
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase    <= '0;
            integral <= '0;
        end else if (load) begin
            phase    <= {start_code, 16'd0};
            integral <= '0;
        end else if (quarter_step) begin
            phase    <= phase + 22'h10000;
            integral <= '0;
        end else if (update) begin
            phase    <= phase + delta[21:0];
            integral <= integral_next[23:0];
        end
    end

    assign code = phase[21:16];
endmodule
