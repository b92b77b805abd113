// Sixteen lanes of logic around the APB bus block.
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
    logic [LANES-1:0]     enable, reg_select;
    logic                 reg_write;
    logic [2:0]           reg_offset;
    logic [29:0]          reg_wdata;
    logic [32*LANES-1:0]  reg_rdata;
    logic [3*LANES-1:0]   state;

    reset_sync core_reset (.clk(clk_core), .reset_n_in(reset_n), .reset_n(reset_n_core));

    apb_bus #(.LANES(LANES)) bus (
        .clk        (clk_core),
        .reset_n    (reset_n_core),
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
        lane one (
            .clk_core     (clk_core),
            .reset_n_core (reset_n_core),
            .clk_tx       (clk_tx[n]),
            .rx_clk       (rx_clk[n]),
            .reset_n      (reset_n),
            .enable       (enable[n]),
            .reg_select   (reg_select[n]),
            .reg_write    (reg_write),
            .reg_offset   (reg_offset),
            .reg_wdata    (reg_wdata),
            .reg_rdata    (reg_rdata[32*n +: 32]),
            .state        (state[3*n +: 3]),
            .ready        (ready[n]),
            .fail         (fail[n]),
            .tx_data      (tx_data[16*n +: 16]),
            .far_request  (far_request[2*n +: 2]),
            .tx_word      (tx_word[8*n +: 8]),
            .rx_word      (rx_word[24*n +: 24]),
            .rx_data      (rx_data[16*n +: 16]),
            .rx_valid     (rx_valid[n]),
            .request      (request[2*n +: 2]),
            .therm        (therm[16*n +: 16]),
            .sign         (sign[2*n +: 2]),
            .trims        (trims[24*n +: 24]),
            .cal          (cal[n])
        );
    end
endmodule
