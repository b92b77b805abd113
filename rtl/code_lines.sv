// Interpolator code to 16 thermometer lines and two sign lines, one line toggling a step.
`timescale 1ps/1ps

module code_lines (
    input  logic [5:0]  code,
    output logic [15:0] therm,
    output logic [1:0]  sign
);
    logic [1:0] quadrant;
    logic [4:0] count;

    // Odd quadrants count down, so the sign flips only on the empty side.
    always_comb begin
        quadrant = code[5:4];
        count    = quadrant[0] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};
        for (int line = 0; line < 16; line++)
            therm[line] = 5'(line) < count;
        sign[0] = quadrant == 2'd1 || quadrant == 2'd2;
        sign[1] = quadrant[1];
    end
endmodule
