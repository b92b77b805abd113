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

    // STATUS
    input  logic [3*LANES-1:0]   state,
    input  logic [3*LANES-1:0]   fail_code,
    input  logic [6*LANES-1:0]   code,
    input  logic [4*LANES-1:0]   slip,
    input  logic [4*LANES-1:0]   trim_flags,
    input  logic [8*LANES-1:0]   quarter_turns,
    input  logic [24*LANES-1:0]  trims,
    input  logic [16*LANES-1:0]  lock_words,
    input  logic [32*LANES-1:0]  error_count
);
    localparam logic [31:0] IDENTITY = 32'h4e56_0001;

    logic        write;
    logic        lane_space;
    logic [3:0]  lane;
    logic [2:0]  offset;
    logic [3:0]  kp_in, ki_in, kp_new, ki_new;
    logic [4:0]  ki_room;
    logic [31:0] read_value;
    logic        mapped;

    assign write      = psel && penable && pwrite;
    assign lane_space = paddr[11:8] == 4'h1 || paddr[11:8] == 4'h2;
    assign lane       = {paddr[9], paddr[7:5]};
    assign offset     = paddr[4:2];
    assign pready     = 1'b1;

    // GAIN LIMITS
    // Gains out of range are clamped on write: kp 4..12, ki 8..12 and
    // kp + ki at most 16, taking ki down first.
    always_comb begin
        kp_in  = pwdata[3:0];
        ki_in  = pwdata[7:4];
        kp_new = kp_in < 4'd4 ? 4'd4 : (kp_in > 4'd12 ? 4'd12 : kp_in);
        ki_new = ki_in < 4'd8 ? 4'd8 : (ki_in > 4'd12 ? 4'd12 : ki_in);
        ki_room = 5'd16 - {1'b0, kp_new};
        if ({1'b0, ki_new} > ki_room)
            ki_new = ki_room < 5'd8 ? 4'd8 : ki_room[3:0];
        if ({1'b0, kp_new} + {1'b0, ki_new} > 5'd16)
            kp_new = 4'(5'd16 - {1'b0, ki_new});
    end

    // WRITES
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable        <= '0;
            kp            <= {LANES{4'd4}};
            ki            <= {LANES{4'd8}};
            start_code    <= '0;
            pattern       <= '0;
            trim_override <= '0;
            trim_values   <= {4*LANES{6'd32}};
            error_clear   <= '0;
        end else begin
            error_clear <= '0;
            if (write && paddr == 12'h004)
                enable <= pwdata[LANES-1:0];
            if (write && lane_space)
                case (offset)
                    3'd0: begin
                        kp[4*lane +: 4]         <= kp_new;
                        ki[4*lane +: 4]         <= ki_new;
                        start_code[6*lane +: 6] <= pwdata[13:8];
                        pattern[2*lane +: 2]    <= pwdata[17:16];
                        trim_override[lane]     <= pwdata[18];
                    end
                    3'd1:
                        trim_values[24*lane +: 24] <= {pwdata[29:24], pwdata[21:16], pwdata[13:8], pwdata[5:0]};
                    3'd5:
                        error_clear[lane] <= 1'b1;
                    default: ;
                endcase
        end
    end

    // READS
    always_comb begin
        read_value = '0;
        mapped     = 1'b1;
        if (lane_space)
            case (offset)
                3'd0: read_value = {13'd0, trim_override[lane], pattern[2*lane +: 2], 2'd0,
                                    start_code[6*lane +: 6], ki[4*lane +: 4], kp[4*lane +: 4]};
                3'd1: read_value = {2'd0, trim_values[24*lane + 18 +: 6], 2'd0, trim_values[24*lane + 12 +: 6],
                                    2'd0, trim_values[24*lane + 6 +: 6], 2'd0, trim_values[24*lane +: 6]};
                3'd2: read_value = {quarter_turns[8*lane +: 8], trim_flags[4*lane +: 4], slip[4*lane +: 4],
                                    2'd0, code[6*lane +: 6], 1'b0, fail_code[3*lane +: 3], 1'b0, state[3*lane +: 3]};
                3'd3: read_value = {2'd0, trims[24*lane + 18 +: 6], 2'd0, trims[24*lane + 12 +: 6],
                                    2'd0, trims[24*lane + 6 +: 6], 2'd0, trims[24*lane +: 6]};
                3'd4: read_value = {16'd0, lock_words[16*lane +: 16]};
                3'd5: read_value = error_count[32*lane +: 32];
                default: mapped = 1'b0;
            endcase
        else
            case (paddr)
                12'h000: read_value = IDENTITY;
                12'h004: read_value = {{(32-LANES){1'b0}}, enable};
                12'h008: for (int n = 0; n < LANES; n++) read_value[n] = state[3*n +: 3] == 3'd5;
                12'h00c: for (int n = 0; n < LANES; n++) read_value[n] = state[3*n +: 3] == 3'd6;
                default: mapped = 1'b0;
            endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            prdata  <= '0;
            pslverr <= 1'b0;
        end else begin
            prdata  <= psel && !pwrite ? read_value : '0;
            pslverr <= psel && !mapped;
        end
    end
endmodule
