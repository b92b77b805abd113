// Configuration and status registers of one lane, on the lane bus from the top.
`timescale 1ps/1ps

module lane_registers (
    input  logic        clk,
    input  logic        reset_n,

    // LANE BUS
    input  logic        select,
    input  logic        write,
    input  logic [2:0]  offset,
    // The trim override fields leave gaps in the word.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [29:0] wdata,            // gains in [7:0] clamped by the top
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] rdata,

    // CONFIGURATION
    output logic [3:0]  kp,
    output logic [3:0]  ki,
    output logic [5:0]  start_code,
    output logic [1:0]  pattern,
    output logic        trim_override,
    output logic [23:0] trim_values,
    output logic        error_clear,
    output logic        fifo_clear,

    // STATUS
    input  logic [2:0]  state,
    input  logic [2:0]  fail_code,
    input  logic [5:0]  code,
    input  logic [3:0]  slip,
    input  logic [3:0]  trim_flags,
    input  logic [7:0]  quarter_turns,
    input  logic [23:0] trims,
    input  logic [15:0] lock_words,
    input  logic [31:0] error_count,
    input  logic [3:0]  fifo_flags
);
    logic        write_hit;
    logic [31:0] field;

    assign write_hit = select && write;

    // WRITES
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            kp            <= 4'd4;
            ki            <= 4'd8;
            start_code    <= '0;
            pattern       <= '0;
            trim_override <= 1'b0;
            trim_values   <= {4{6'd32}};
            error_clear   <= 1'b0;
            fifo_clear    <= 1'b0;
        end else begin
            if (write_hit && offset == 3'd0) begin
                kp            <= wdata[3:0];
                ki            <= wdata[7:4];
                start_code    <= wdata[13:8];
                pattern       <= wdata[17:16];
                trim_override <= wdata[18];
            end
            if (write_hit && offset == 3'd1)
                trim_values <= {wdata[29:24], wdata[21:16], wdata[13:8], wdata[5:0]};
            error_clear <= write_hit && offset == 3'd5;
            fifo_clear  <= write_hit && offset == 3'd2;
        end

    // READS
    // STATUS takes the FIFO flags in the spare bits of its other fields:
    // receive overflow 3, receive underflow 7, transmit overflow 14 and
    // transmit underflow 15.
    always_comb
        case (offset)
            3'd0:    field = {13'd0, trim_override, pattern, 2'd0, start_code, ki, kp};
            3'd1:    field = {2'd0, trim_values[23:18], 2'd0, trim_values[17:12],
                              2'd0, trim_values[11:6], 2'd0, trim_values[5:0]};
            3'd2:    field = {quarter_turns, trim_flags, slip, fifo_flags[3:2], code, fifo_flags[1],
                              fail_code, fifo_flags[0], state};
            3'd3:    field = {2'd0, trims[23:18], 2'd0, trims[17:12], 2'd0, trims[11:6], 2'd0, trims[5:0]};
            3'd4:    field = {16'd0, lock_words};
            3'd5:    field = error_count;
            default: field = '0;
        endcase

    // The read data has no reset. It is loaded on every edge and is zero
    // unless this lane is read, so the top can OR the sixteen lanes.
    always_ff @(posedge clk)
        rdata <= select && !write ? field : '0;
endmodule
