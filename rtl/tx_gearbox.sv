// Transmit FIFO from the core clock into the lane's own clk_tx, pattern select and 16-bit to 8-bit gearbox.
`timescale 1ps/1ps

module tx_gearbox #(
    parameter logic [15:0] MARKER = 16'h4f1a
) (
    input  logic        clk_core,
    input  logic        reset_n_core,
    input  logic [1:0]  pattern,      // 0 far request, 1 data, 2 PRBS7, 3 marker
    input  logic [15:0] data,
    input  logic [1:0]  far_request,  // 0 data, 1 PRBS7, 2 marker, 3 idle
    output logic        overflow,     // FIFO events, held for a core cycle or more
    output logic        underflow,

    input  logic        clk_tx,       // the lane's own 2 GHz serialiser clock
    input  logic        reset_n_tx,
    output logic [7:0]  tx_word       // bit 0 sent first
);
    typedef struct packed {
        logic [1:0]  request;
        logic [15:0] data;
    } core_word_t;

    core_word_t core_word;
    core_word_t fifo_word;
    logic       read_slot;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       read_valid;           // low after an underflow, when fifo_word is sent again
    /* verilator lint_on UNUSEDSIGNAL */
    logic       fifo_overflow, fifo_underflow;
    logic [1:0] pattern_sync1, pattern_sync2, pattern_seen, pattern_tx;
    logic [1:0] source;
    logic [15:0] prbs_word;
    logic [15:0] word;
    logic [7:0] upper_half;
    logic       sending;
    logic [3:0] overflow_hold, underflow_hold;
    logic [1:0] overflow_sync, underflow_sync;

    // CORE TO TRANSMIT FIFO
    // Every core word is written, with the far request beside it, from the
    // first core edge after reset. The transmit side reads one every second
    // clk_tx edge.
    assign core_word = {far_request, data};

    gray_fifo #(.WIDTH($bits(core_word_t)), .READ_EDGES(2)) fifo (
        .write_clk     (clk_core),
        .write_reset_n (reset_n_core),
        .write_enable  (1'b1),
        .write_data    (core_word),
        .read_clk      (clk_tx),
        .read_reset_n  (reset_n_tx),
        .read_slot     (read_slot),
        .read_valid    (read_valid),
        .read_data     (fifo_word),
        .overflow      (fifo_overflow),
        .underflow     (fifo_underflow)
    );

    // PATTERN SELECT
    // The pattern field changes only on a register write, so it crosses on
    // its own. Each bit passes two synchroniser flops, and a value is taken
    // only once it has been seen on two edges in a row, so a change whose two
    // bits land on different edges never selects the value in between.
    always_ff @(posedge clk_tx or negedge reset_n_tx) begin
        if (!reset_n_tx) begin
            pattern_sync1 <= '0;
            pattern_sync2 <= '0;
            pattern_seen  <= '0;
            pattern_tx    <= '0;
        end else begin
            pattern_sync1 <= pattern;
            pattern_sync2 <= pattern_sync1;
            pattern_seen  <= pattern_sync2;
            if (pattern_sync2 == pattern_seen)
                pattern_tx <= pattern_seen;
        end
    end

    assign source = pattern_tx == 2'd0 ? fifo_word.request : pattern_tx - 2'd1;

    prbs7_gen generator (
        .clk     (clk_tx),
        .reset_n (reset_n_tx),
        .advance (read_slot),
        .word    (prbs_word)
    );

    always_comb
        case (source)
            2'd0:    word = fifo_word.data;
            2'd1:    word = prbs_word;
            2'd2:    word = MARKER;
            default: word = '0;
        endcase

    // OUTPUT REGISTER
    // The lower half goes out on the edge after each FIFO slot and the upper
    // half on the next. tx_word is 0 until the first slot, and after an
    // underflow the last word is sent again.
    always_ff @(posedge clk_tx or negedge reset_n_tx) begin
        if (!reset_n_tx) begin
            sending <= 1'b0;
            tx_word <= '0;
        end else if (read_slot) begin
            sending <= 1'b1;
            tx_word <= word[7:0];
        end else if (sending)
            tx_word <= upper_half;
    end

    always_ff @(posedge clk_tx)
        if (read_slot)
            upper_half <= word[15:8];

    // FLAGS TO THE CORE
    // Each FIFO event is held for four clk_tx edges, two core cycles, so that
    // the core's synchroniser takes it at any phase.
    always_ff @(posedge clk_tx or negedge reset_n_tx) begin
        if (!reset_n_tx) begin
            overflow_hold  <= '0;
            underflow_hold <= '0;
        end else begin
            overflow_hold  <= fifo_overflow ? 4'hf : {overflow_hold[2:0], 1'b0};
            underflow_hold <= fifo_underflow ? 4'hf : {underflow_hold[2:0], 1'b0};
        end
    end

    always_ff @(posedge clk_core or negedge reset_n_core) begin
        if (!reset_n_core) begin
            overflow_sync  <= '0;
            underflow_sync <= '0;
        end else begin
            overflow_sync  <= {overflow_sync[0], overflow_hold[3]};
            underflow_sync <= {underflow_sync[0], underflow_hold[3]};
        end
    end

    assign overflow  = overflow_sync[1];
    assign underflow = underflow_sync[1];
endmodule
