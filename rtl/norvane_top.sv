// Sixteen lanes of logic with their APB register block.
`timescale 1ps/1ps

module norvane_top #(
    parameter int LANES = 16
) (
    input  logic                 clk_core,       // 1 GHz, no fixed phase to any lane clock
    input  logic                 reset_n,

    // APB
    input  logic                 psel,
    input  logic                 penable,
    input  logic                 pwrite,
    input  logic [11:0]          paddr,
    input  logic [31:0]          pwdata,
    output logic [31:0]          prdata,
    output logic                 pready,
    output logic                 pslverr,

    // LANES
    input  logic [LANES-1:0]     clk_tx,         // each lane's 2 GHz serialiser clock (ck2tx)
    input  logic [LANES-1:0]     rx_clk,
    input  logic [24*LANES-1:0]  rx_word,
    input  logic [16*LANES-1:0]  tx_data,
    input  logic [2*LANES-1:0]   far_request,
    output logic [8*LANES-1:0]   tx_word,
    output logic [16*LANES-1:0]  rx_data,
    output logic [LANES-1:0]     rx_valid,
    output logic [2*LANES-1:0]   request,
    output logic [16*LANES-1:0]  therm,
    output logic [2*LANES-1:0]   sign,
    output logic [24*LANES-1:0]  trims,
    output logic [LANES-1:0]     cal,
    output logic [LANES-1:0]     ready,
    output logic [LANES-1:0]     fail
);
    logic                 reset_n_core;
    logic [LANES-1:0]     enable, trim_override, error_clear, fifo_clear;
    logic [4*LANES-1:0]   kp, ki, slip, trim_flags;
    logic [6*LANES-1:0]   start_code, code;
    logic [2*LANES-1:0]   pattern;
    logic [24*LANES-1:0]  trim_values;
    logic [3*LANES-1:0]   state, fail_code;
    logic [8*LANES-1:0]   quarter_turns;
    logic [16*LANES-1:0]  lock_words;
    logic [32*LANES-1:0]  error_count;
    logic [4*LANES-1:0]   fifo_flags;

    reset_sync core_reset (.clk(clk_core), .reset_n_in(reset_n), .reset_n(reset_n_core));

    apb_registers #(.LANES(LANES)) registers (
        .clk           (clk_core),
        .reset_n       (reset_n_core),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .enable        (enable),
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

    for (genvar n = 0; n < LANES; n++) begin : lanes
        lane one (
            .clk_core      (clk_core),
            .reset_n_core  (reset_n_core),
            .clk_tx        (clk_tx[n]),
            .rx_clk        (rx_clk[n]),
            .reset_n       (reset_n),
            .enable        (enable[n]),
            .kp            (kp[4*n +: 4]),
            .ki            (ki[4*n +: 4]),
            .start_code    (start_code[6*n +: 6]),
            .pattern       (pattern[2*n +: 2]),
            .trim_override (trim_override[n]),
            .trim_values   (trim_values[24*n +: 24]),
            .error_clear   (error_clear[n]),
            .fifo_clear    (fifo_clear[n]),
            .tx_data       (tx_data[16*n +: 16]),
            .far_request   (far_request[2*n +: 2]),
            .tx_word       (tx_word[8*n +: 8]),
            .rx_word       (rx_word[24*n +: 24]),
            .rx_data       (rx_data[16*n +: 16]),
            .rx_valid      (rx_valid[n]),
            .request       (request[2*n +: 2]),
            .therm         (therm[16*n +: 16]),
            .sign          (sign[2*n +: 2]),
            .trims         (trims[24*n +: 24]),
            .cal           (cal[n]),
            .state         (state[3*n +: 3]),
            .fail_code     (fail_code[3*n +: 3]),
            .code          (code[6*n +: 6]),
            .slip          (slip[4*n +: 4]),
            .trim_flags    (trim_flags[4*n +: 4]),
            .lock_words    (lock_words[16*n +: 16]),
            .error_count   (error_count[32*n +: 32]),
            .quarter_turns (quarter_turns[8*n +: 8]),
            .fifo_flags    (fifo_flags[4*n +: 4])
        );

        assign ready[n] = state[3*n +: 3] == 3'd5;
        assign fail[n]  = state[3*n +: 3] == 3'd6;
    end
endmodule
