// APB bus of the top, with the lane bus, ENABLE, IDENTITY, READY and FAIL.
`timescale 1ps/1ps

module apb_bus #(
    parameter int LANES = 16
) (
    input  logic                 clk,
    input  logic                 reset_n,
    input  logic                 psel,
    input  logic                 penable,
    input  logic                 pwrite,
    input  logic [11:0]          paddr,
    // No register has bits 30 and 31.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]          pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]          prdata,
    output logic                 pready,
    output logic                 pslverr,

    // LANE BUS
    output logic [LANES-1:0]     reg_select,
    output logic                 reg_write,
    output logic [2:0]           reg_offset,
    output logic [29:0]          reg_wdata,
    input  logic [32*LANES-1:0]  reg_rdata,

    // TOP REGISTERS
    output logic [LANES-1:0]     enable,
    input  logic [3*LANES-1:0]   state
);
    localparam logic [31:0] IDENTITY = 32'h4e56_0001;
    localparam int          FIELDS   = 6;   // lane registers at offsets 0 to 5

    logic        bus_sel, bus_enable, bus_write;
    logic [11:0] bus_addr;
    logic [29:0] bus_wdata;

    logic        setup;
    logic        lane_space;
    logic [3:0]  lane;
    logic [3:0]  kp_in, ki_in, kp_new, ki_new;
    logic [4:0]  ki_room;
    logic [31:0] top_read;
    logic [31:0] top_read_delayed [2];
    logic [31:0] lane_read;
    logic [1:0]  read_wait;
    logic        mapped;

    // STAGED BUS
    // The bus is taken into flops on every edge before it is decoded, because
    // APB arrives with 400 ps of the cycle gone (flow-floorplan.md). These
    // flops and the pipeline behind them have no reset. They are loaded on
    // every edge, and the core reset is released two edges after reset_n.
    always_ff @(posedge clk) begin
        bus_sel    <= psel;
        bus_enable <= penable;
        bus_write  <= pwrite;
        bus_addr   <= paddr;
        bus_wdata  <= pwdata[29:0];
    end

    assign setup      = bus_sel && !bus_enable;
    assign lane_space = bus_addr[11:8] == 4'h1 || bus_addr[11:8] == 4'h2;
    assign lane       = {bus_addr[9], bus_addr[7:5]};

    // GAIN LIMITS
    // Gains out of range are clamped on write: kp 4..12, ki 8..12 and
    // kp + ki at most 16, taking ki down first.
    always_comb begin
        kp_in  = bus_wdata[3:0];
        ki_in  = bus_wdata[7:4];
        kp_new = kp_in < 4'd4 ? 4'd4 : (kp_in > 4'd12 ? 4'd12 : kp_in);
        ki_new = ki_in < 4'd8 ? 4'd8 : (ki_in > 4'd12 ? 4'd12 : ki_in);
        ki_room = 5'd16 - {1'b0, kp_new};
        if ({1'b0, ki_new} > ki_room)
            ki_new = ki_room < 5'd8 ? 4'd8 : ki_room[3:0];
        if ({1'b0, kp_new} + {1'b0, ki_new} > 5'd16)
            kp_new = 4'(5'd16 - {1'b0, ki_new});
    end

    // LANE BUS
    // A lane access is taken from its staged setup phase, where APB already
    // holds the address and the write data. The lane writes its register or
    // loads its read data on the next edge. Only CONTROL takes the clamped
    // gains, because TRIMS has a trim code in the same bits.
    always_ff @(posedge clk) begin
        for (int n = 0; n < LANES; n++)
            reg_select[n] <= setup && lane_space && lane == 4'(n);
        reg_write     <= bus_write;
        reg_offset    <= bus_addr[4:2];
        reg_wdata     <= bus_wdata;
        if (bus_addr[4:2] == 3'd0)
            reg_wdata[7:0] <= {ki_new, kp_new};
    end

    // ENABLE
    // Written from the staged access phase, so that it lands on the same edge
    // as a lane register.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            enable <= '0;
        else if (bus_sel && bus_enable && bus_write && bus_addr == 12'h004)
            enable <= bus_wdata[LANES-1:0];

    // READS
    // The top's own registers are read from the staged setup phase and
    // delayed by two edges to meet the lanes' read data.
    always_comb begin
        top_read = '0;
        if (setup && !bus_write)
            case (bus_addr)
                12'h000: top_read = IDENTITY;
                12'h004: top_read = {{(32-LANES){1'b0}}, enable};
                12'h008: for (int n = 0; n < LANES; n++) top_read[n] = state[3*n +: 3] == 3'd5;
                12'h00c: for (int n = 0; n < LANES; n++) top_read[n] = state[3*n +: 3] == 3'd6;
                default: ;
            endcase
    end

    always_comb begin
        lane_read = '0;
        for (int n = 0; n < LANES; n++)
            lane_read = lane_read | reg_rdata[32*n +: 32];
    end

    always_ff @(posedge clk) begin
        top_read_delayed[0] <= top_read;
        top_read_delayed[1] <= top_read_delayed[0];
        prdata              <= lane_read | top_read_delayed[1];
    end

    // WAIT STATES
    // A read's setup phase is staged on one edge, the lane bus on the next,
    // then the lane's read data and then prdata, so pready is low in the
    // first three access cycles. A write has no wait state.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            read_wait <= '0;
            pready    <= 1'b1;
        end else if (psel && !penable && !pwrite) begin
            read_wait <= 2'd2;
            pready    <= 1'b0;
        end else if (read_wait != 2'd0) begin
            read_wait <= read_wait - 2'd1;
            pready    <= 1'b0;
        end else
            pready <= 1'b1;

    // ERROR RESPONSE
    // Decoded from the bus itself, because a write's response is due in its
    // first access cycle. It is a short decode.
    always_comb begin
        mapped = 1'b1;
        if (paddr[11:8] == 4'h1 || paddr[11:8] == 4'h2)
            mapped = paddr[4:2] < 3'(FIELDS);
        else
            case (paddr)
                12'h000, 12'h004, 12'h008, 12'h00c: ;
                default: mapped = 1'b0;
            endcase
    end

    always_ff @(posedge clk)
        pslverr <= psel && !mapped;
endmodule
