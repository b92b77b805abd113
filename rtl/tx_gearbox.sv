// Transmit pattern select and 16-bit to 8-bit gearbox into the serialiser clock.
`timescale 1ps/1ps

module tx_gearbox #(
    parameter logic [15:0] MARKER = 16'h4f1a
) (
    input  logic        clk_core,
    input  logic        reset_n_core,
    input  logic [1:0]  pattern,      // 0 data, 1 PRBS7, 2 marker, 3 idle
    input  logic [15:0] data,

    input  logic        clk_tx,       // 2 GHz, clk_core is clk_tx divided by two
    input  logic        reset_n_tx,
    output logic [7:0]  tx_word       // bit 0 sent first
);
    logic [15:0] prbs_word;
    logic [15:0] core_word;
    logic        core_toggle;
    logic        toggle_seen;
    logic        started;
    logic [7:0]  upper_half;

    // CORE SIDE
    prbs7_gen generator (
        .clk     (clk_core),
        .reset_n (reset_n_core),
        .advance (1'b1),
        .word    (prbs_word)
    );

    always_ff @(posedge clk_core or negedge reset_n_core)
        if (!reset_n_core)
            core_toggle <= 1'b0;
        else
            core_toggle <= ~core_toggle;

    always_ff @(posedge clk_core)
        case (pattern)
            2'd0:    core_word <= data;
            2'd1:    core_word <= prbs_word;
            2'd2:    core_word <= MARKER;
            default: core_word <= '0;
        endcase

    // SERIALISER SIDE
    // The core clock is derived from clk_tx, so core_word is stable at the
    // clk_tx edge half a core cycle after it changed. That edge is found from
    // the core toggle, which the other clk_tx edge samples before it flips.
    // The transmit reset can end before the core one, so the upper half is
    // sent only once a core word has been taken, and tx_word is 0 until then.
    always_ff @(posedge clk_tx or negedge reset_n_tx) begin
        if (!reset_n_tx) begin
            toggle_seen <= 1'b0;
            started     <= 1'b0;
            tx_word     <= '0;
        end else begin
            toggle_seen <= core_toggle;
            if (core_toggle != toggle_seen) begin
                started <= 1'b1;
                tx_word <= core_word[7:0];
            end else if (started)
                tx_word <= upper_half;
        end
    end

    always_ff @(posedge clk_tx)
        if (core_toggle != toggle_seen)
            upper_half <= core_word[15:8];
endmodule
