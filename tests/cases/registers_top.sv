// The top's bus block with sixteen lane register blocks, for the register test.
`timescale 1ps/1ps

module registers_top #(
    parameter int LANES = 16
) (
    input  logic                 clk,
    input  logic                 reset_n,
    input  logic                 psel,
    input  logic                 penable,
    input  logic                 pwrite,
    input  logic [11:0]          paddr,
    input  logic [31:0]          pwdata,
    output logic [31:0]          prdata,
    output logic                 pready,
    output logic                 pslverr,

    // CONFIGURATION
    output logic [LANES-1:0]     enable,
    output logic [4*LANES-1:0]   kp,
    output logic [4*LANES-1:0]   ki,
    output logic [6*LANES-1:0]   start_code,
    output logic [2*LANES-1:0]   pattern,
    output logic [LANES-1:0]     trim_override,
    output logic [24*LANES-1:0]  trim_values,
    output logic [LANES-1:0]     error_clear,
    output logic [LANES-1:0]     fifo_clear,

    // STATUS
    input  logic [3*LANES-1:0]   state,
    input  logic [3*LANES-1:0]   fail_code,
    input  logic [6*LANES-1:0]   code,
    input  logic [4*LANES-1:0]   slip,
    input  logic [4*LANES-1:0]   trim_flags,
    input  logic [8*LANES-1:0]   quarter_turns,
    input  logic [24*LANES-1:0]  trims,
    input  logic [16*LANES-1:0]  lock_words,
    input  logic [32*LANES-1:0]  error_count,
    input  logic [4*LANES-1:0]   fifo_flags
);
    logic [LANES-1:0]    reg_select;
    logic                reg_write;
    logic [2:0]          reg_offset;
    logic [29:0]         reg_wdata;
    logic [32*LANES-1:0] reg_rdata;

    apb_bus #(.LANES(LANES)) bus (
        .clk        (clk),
        .reset_n    (reset_n),
        .psel       (psel),
        .penable    (penable),
        .pwrite     (pwrite),
        .paddr      (paddr),
        .pwdata     (pwdata),
        .prdata     (prdata),
        .pready     (pready),
        .pslverr    (pslverr),
        .reg_select (reg_select),
        .reg_write  (reg_write),
        .reg_offset (reg_offset),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .enable     (enable),
        .state      (state)
    );

    for (genvar n = 0; n < LANES; n++) begin : lanes
        lane_registers registers (
            .clk           (clk),
            .reset_n       (reset_n),
            .select        (reg_select[n]),
            .write         (reg_write),
            .offset        (reg_offset),
            .wdata         (reg_wdata),
            .rdata         (reg_rdata[32*n +: 32]),
            .kp            (kp[4*n +: 4]),
            .ki            (ki[4*n +: 4]),
            .start_code    (start_code[6*n +: 6]),
            .pattern       (pattern[2*n +: 2]),
            .trim_override (trim_override[n]),
            .trim_values   (trim_values[24*n +: 24]),
            .error_clear   (error_clear[n]),
            .fifo_clear    (fifo_clear[n]),
            .state         (state[3*n +: 3]),
            .fail_code     (fail_code[3*n +: 3]),
            .code          (code[6*n +: 6]),
            .slip          (slip[4*n +: 4]),
            .trim_flags    (trim_flags[4*n +: 4]),
            .quarter_turns (quarter_turns[8*n +: 8]),
            .trims         (trims[24*n +: 24]),
            .lock_words    (lock_words[16*n +: 16]),
            .error_count   (error_count[32*n +: 32]),
            .fifo_flags    (fifo_flags[4*n +: 4])
        );
    end
endmodule
