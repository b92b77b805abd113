// One lane of logic with its own registers, hardened once and placed sixteen times.
`timescale 1ps/1ps

module lane (
    input  logic        clk_core,
    input  logic        reset_n_core,
    input  logic        clk_tx,           // this lane's serialiser clock (ck2tx)
    input  logic        rx_clk,
    input  logic        reset_n,          // asynchronous, released per domain here

    // LANE BUS
    input  logic        enable,
    input  logic        reg_select,       // this lane addressed
    input  logic        reg_write,
    input  logic [2:0]  reg_offset,
    input  logic [29:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic [2:0]  state,

    // FLAGS
    output logic        ready,
    output logic        fail,

    // DATA AND SIDEBAND
    input  logic [15:0] tx_data,
    input  logic [1:0]  far_request,
    output logic [7:0]  tx_word,
    input  logic [23:0] rx_word,
    output logic [15:0] rx_data,
    output logic        rx_valid,
    output logic [1:0]  request,

    // ANALOG CONTROL
    output logic [15:0] therm,
    output logic [1:0]  sign,
    output logic [23:0] trims,
    output logic        cal
);
    logic [3:0]  kp, ki;
    logic [5:0]  start_code;
    logic [1:0]  pattern;
    logic        trim_override;
    logic [23:0] trim_values;
    logic        error_clear, fifo_clear;
    logic [2:0]  fail_code;
    logic [5:0]  code;
    logic [3:0]  slip, trim_flags, fifo_flags;
    logic [7:0]  quarter_turns;
    logic [15:0] lock_words;
    logic [31:0] error_count;

    // ENABLE
    // The top's ENABLE bit is taken into a flop here before the sequencer
    // decodes it, so that no logic hangs on the wire across the die.
    logic enable_core;

    always_ff @(posedge clk_core or negedge reset_n_core)
        if (!reset_n_core)
            enable_core <= 1'b0;
        else
            enable_core <= enable;

    lane_registers registers (
        .clk           (clk_core),
        .reset_n       (reset_n_core),
        .select        (reg_select),
        .write         (reg_write),
        .offset        (reg_offset),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .kp            (kp),
        .ki            (ki),
        .start_code    (start_code),
        .pattern       (pattern),
        .trim_override (trim_override),
        .trim_values   (trim_values),
        .error_clear   (error_clear),
        .fifo_clear    (fifo_clear),
        .state         (state),
        .fail_code     (fail_code),
        .code          (code),
        .slip          (slip),
        .trim_flags    (trim_flags),
        .quarter_turns (quarter_turns),
        .trims         (trims),
        .lock_words    (lock_words),
        .error_count   (error_count),
        .fifo_flags    (fifo_flags)
    );

    lane_core core (
        .clk_core      (clk_core),
        .reset_n_core  (reset_n_core),
        .clk_tx        (clk_tx),
        .rx_clk        (rx_clk),
        .reset_n       (reset_n),
        .enable        (enable_core),
        .kp            (kp),
        .ki            (ki),
        .start_code    (start_code),
        .pattern       (pattern),
        .trim_override (trim_override),
        .trim_values   (trim_values),
        .error_clear   (error_clear),
        .fifo_clear    (fifo_clear),
        .tx_data       (tx_data),
        .far_request   (far_request),
        .tx_word       (tx_word),
        .rx_word       (rx_word),
        .rx_data       (rx_data),
        .rx_valid      (rx_valid),
        .request       (request),
        .therm         (therm),
        .sign          (sign),
        .trims         (trims),
        .cal           (cal),
        .state         (state),
        .fail_code     (fail_code),
        .code          (code),
        .slip          (slip),
        .trim_flags    (trim_flags),
        .lock_words    (lock_words),
        .error_count   (error_count),
        .quarter_turns (quarter_turns),
        .fifo_flags    (fifo_flags)
    );

    // FLAGS
    // READY and FAIL leave flops beside the lane's die pins, so that the top
    // only wires them to its ports.
    always_ff @(posedge clk_core or negedge reset_n_core)
        if (!reset_n_core) begin
            ready <= 1'b0;
            fail  <= 1'b0;
        end else begin
            ready <= state == 3'd5;
            fail  <= state == 3'd6;
        end
endmodule
