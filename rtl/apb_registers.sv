// APB register block for the sixteen lanes.
`timescale 1ps/1ps

module apb_registers #(
    parameter int LANES = 16
) (
    input  logic                 clk,
    input  logic                 reset_n,
    input  logic                 psel,
    input  logic                 penable,
    input  logic                 pwrite,
    input  logic [11:0]          paddr,
    // The trim override fields leave gaps in the word.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]          pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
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
    localparam logic [31:0] IDENTITY = 32'h4e56_0001;
    localparam int          FIELDS   = 6;   // lane registers at offsets 0 to 5

    // STAGED BUS
    // The bus is taken into flops on every edge before it is decoded. APB
    // arrives with 400 ps of the cycle gone, and decoding it straight into
    // the registers of sixteen lanes and the read multiplexer missed the slow
    // corner by up to 270 ps once placed (flow-floorplan.md). Writes land one
    // cycle after their access phase; reads take one wait state.
    logic             bus_sel, bus_enable, bus_write;
    logic [11:0]      bus_addr;
    // The trim override fields leave gaps in the word.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0]      bus_wdata;
    /* verilator lint_on UNUSEDSIGNAL */

    logic             write;
    logic             lane_space;
    logic [3:0]       lane;
    logic [2:0]       offset;
    logic [LANES-1:0] lane_hit;
    logic [3:0]       kp_in, ki_in, kp_new, ki_new;
    logic [4:0]       ki_room;
    logic [31:0]      lane_read [LANES][FIELDS];
    logic [31:0]      read_value;
    logic             mapped;

    // The staged bus has no reset: it is loaded on every edge, and the core
    // reset is released two edges after reset_n, so it is defined by then.
    always_ff @(posedge clk) begin
        bus_sel    <= psel;
        bus_enable <= penable;
        bus_write  <= pwrite;
        bus_addr   <= paddr;
        bus_wdata  <= pwdata;
    end

    assign write      = bus_sel && bus_enable && bus_write;
    assign lane_space = bus_addr[11:8] == 4'h1 || bus_addr[11:8] == 4'h2;
    assign lane       = {bus_addr[9], bus_addr[7:5]};
    assign offset     = bus_addr[4:2];

    // A read's address is staged at the end of its setup phase, and prdata
    // is loaded from it at the end of the first access cycle. pready is low
    // in that cycle and high in the next; a write's access phase has no wait.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            pready <= 1'b1;
        else
            pready <= psel && !penable ? pwrite : 1'b1;

    // The staged lane is decoded once to one line a lane, so that each
    // register's write enable and read select is a single gate on that line.
    always_comb
        for (int n = 0; n < LANES; n++)
            lane_hit[n] = lane_space && lane == 4'(n);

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

    // WRITES
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            enable <= '0;
        else if (write && bus_addr == 12'h004)
            enable <= bus_wdata[LANES-1:0];

    for (genvar n = 0; n < LANES; n++) begin : lane_registers
        logic [3:0]  lane_kp, lane_ki;
        logic [5:0]  lane_start_code;
        logic [1:0]  lane_pattern;
        logic        lane_trim_override;
        logic [23:0] lane_trim_values;
        logic        lane_error_clear;
        logic        lane_fifo_clear;
        logic [3:0]  lane_fifo_flags;

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                lane_kp            <= 4'd4;
                lane_ki            <= 4'd8;
                lane_start_code    <= '0;
                lane_pattern       <= '0;
                lane_trim_override <= 1'b0;
                lane_trim_values   <= {4{6'd32}};
                lane_error_clear   <= 1'b0;
                lane_fifo_clear    <= 1'b0;
            end else begin
                if (write && lane_hit[n] && offset == 3'd0) begin
                    lane_kp            <= kp_new;
                    lane_ki            <= ki_new;
                    lane_start_code    <= bus_wdata[13:8];
                    lane_pattern       <= bus_wdata[17:16];
                    lane_trim_override <= bus_wdata[18];
                end
                if (write && lane_hit[n] && offset == 3'd1)
                    lane_trim_values <= {bus_wdata[29:24], bus_wdata[21:16], bus_wdata[13:8], bus_wdata[5:0]};
                lane_error_clear <= write && lane_hit[n] && offset == 3'd5;
                lane_fifo_clear  <= write && lane_hit[n] && offset == 3'd2;
            end
        end

        assign kp[4*n +: 4]            = lane_kp;
        assign ki[4*n +: 4]            = lane_ki;
        assign start_code[6*n +: 6]    = lane_start_code;
        assign pattern[2*n +: 2]       = lane_pattern;
        assign trim_override[n]        = lane_trim_override;
        assign trim_values[24*n +: 24] = lane_trim_values;
        assign error_clear[n]          = lane_error_clear;
        assign fifo_clear[n]           = lane_fifo_clear;
        assign lane_fifo_flags         = fifo_flags[4*n +: 4];

        assign lane_read[n][0] = {13'd0, lane_trim_override, lane_pattern, 2'd0, lane_start_code, lane_ki, lane_kp};
        assign lane_read[n][1] = {2'd0, lane_trim_values[23:18], 2'd0, lane_trim_values[17:12],
                                  2'd0, lane_trim_values[11:6], 2'd0, lane_trim_values[5:0]};
        // STATUS takes the FIFO flags in the spare bits of its other fields:
        // receive overflow 3, receive underflow 7, transmit overflow 14 and
        // transmit underflow 15. A write clears all four.
        assign lane_read[n][2] = {quarter_turns[8*n +: 8], trim_flags[4*n +: 4], slip[4*n +: 4],
                                  lane_fifo_flags[3:2], code[6*n +: 6], lane_fifo_flags[1], fail_code[3*n +: 3],
                                  lane_fifo_flags[0], state[3*n +: 3]};
        assign lane_read[n][3] = {2'd0, trims[24*n + 18 +: 6], 2'd0, trims[24*n + 12 +: 6],
                                  2'd0, trims[24*n + 6 +: 6], 2'd0, trims[24*n +: 6]};
        assign lane_read[n][4] = {16'd0, lock_words[16*n +: 16]};
        assign lane_read[n][5] = error_count[32*n +: 32];
    end

    // READS
    // Lane registers are read through an AND-OR of the one-hot lane and
    // offset selects of the staged address. Lanes above LANES read as zero.
    always_comb begin
        read_value = '0;
        if (lane_space) begin
            for (int n = 0; n < LANES; n++)
                for (int field = 0; field < FIELDS; field++)
                    read_value = read_value | ({32{lane_hit[n] && offset == 3'(field)}} & lane_read[n][field]);
        end else
            case (bus_addr)
                12'h000: read_value = IDENTITY;
                12'h004: read_value = {{(32-LANES){1'b0}}, enable};
                12'h008: for (int n = 0; n < LANES; n++) read_value[n] = state[3*n +: 3] == 3'd5;
                12'h00c: for (int n = 0; n < LANES; n++) read_value[n] = state[3*n +: 3] == 3'd6;
                default: ;
            endcase
    end

    // The error response is decoded from the bus itself, because a write's
    // response is due in its first access cycle; it is a short decode.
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

    // Read data has no reset. It is loaded on every edge, and the core reset
    // is released two edges after reset_n, so it is defined by then.
    always_ff @(posedge clk) begin
        prdata  <= bus_sel && !bus_write ? read_value : '0;
        pslverr <= psel && !mapped;
    end
endmodule
