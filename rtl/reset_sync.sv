// Reset synchroniser, asserted at once and released on the second clock edge.
`timescale 1ps/1ps

module reset_sync (
    input  logic clk,
    input  logic reset_n_in,
    output logic reset_n
);
    logic stage;

    always_ff @(posedge clk or negedge reset_n_in) begin
        if (!reset_n_in) begin
            stage   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            stage   <= 1'b1;
            reset_n <= stage;
        end
    end
endmodule
