// Receive gearbox from two deserialiser words to one core word of data and vote counts, with bit slip.
`timescale 1ps/1ps

module rx_gearbox (
    input  logic        rx_clk,       // the lane's own 2 GHz receive clock
    input  logic        reset_n_rx,
    input  logic [23:0] rx_word,

    input  logic        clk_core,
    input  logic        reset_n_core,
    input  logic [3:0]  slip,
    output logic        valid,
    output logic [15:0] data,         // bit 0 oldest
    output logic [4:0]  late_count,
    output logic [4:0]  early_count,
    output logic [3:0]  d0_ones,      // per slicer line group, for the trim search
    output logic [3:0]  d1_ones,
    output logic [3:0]  late0_ones,
    output logic [3:0]  early1_ones,
    output logic        overflow,     // FIFO events, one core cycle each
    output logic        underflow
);
    // A deserialiser word carries D0, D1, late0, early0, late1 and early1,
    // four lines each from bit 0. The FIFO carries the sixteen data bits of
    // a pair with the four vote groups already counted.
    typedef struct packed {
        logic [2:0] early1;
        logic [2:0] late1;
        logic [2:0] early0;
        logic [2:0] late0;
        logic [7:0] bits;             // D0(m), D1(m), D0(m+1), ...
    } counted_word_t;

    typedef struct packed {
        logic [3:0]  early1;
        logic [3:0]  late1;
        logic [3:0]  early0;
        logic [3:0]  late0;
        logic [15:0] bits;
    } counted_pair_t;

    logic [23:0]   rx_fall;
    logic [23:0]   rx_held;
    counted_word_t held_counted;
    counted_word_t first_word;
    logic          second;
    counted_pair_t pair;
    /* verilator lint_off UNUSEDSIGNAL */
    logic          read_slot;         // every core edge once the FIFO has started
    /* verilator lint_on UNUSEDSIGNAL */
    logic          read_valid;
    counted_pair_t read_pair;
    logic          primed;
    logic [15:0]   bits_before;
    logic [31:0]   window;

    function automatic logic [2:0] ones4(input logic [3:0] group);
        return {2'd0, group[0]} + {2'd0, group[1]} + {2'd0, group[2]} + {2'd0, group[3]};
    endfunction

    function automatic logic [3:0] ones8(input logic [7:0] group);
        return {1'b0, ones4(group[3:0])} + {1'b0, ones4(group[7:4])};
    endfunction

    function automatic logic [7:0] interleave(input logic [3:0] d0, input logic [3:0] d1);
        logic [7:0] bits;
        for (int n = 0; n < 4; n++)
            bits[2*n +: 2] = {d1[n], d0[n]};
        return bits;
    endfunction

    // RECEIVE CLOCK SIDE
    assign held_counted = {ones4(rx_held[23:20]), ones4(rx_held[19:16]), ones4(rx_held[15:12]),
                           ones4(rx_held[11:8]), interleave(rx_held[3:0], rx_held[7:4])};

    // deser4 launches rx_word 13 to 60 ps after the rising rx_clk edge, so
    // the word is taken on the falling edge, half a period from either side
    // of the launch, and passed on unchanged at the next rising edge. A
    // rising-edge port flop would need hold buffers on every input, growing
    // with the clock tree's insertion delay.
    always_ff @(negedge rx_clk)
        rx_fall <= rx_word;

    // The words carry no reset and are loaded on every edge. The FIFO takes
    // the pair on the edges where second is set, when rx_held and first_word
    // hold the last two words. The pair goes into the FIFO's storage without
    // a register of its own, so that the pointer announces it one rx_clk edge
    // sooner and the FIFO's start places the read at the same core edge as
    // before (logic-transmit-clocks.md). The receive reset is released two rx_clk
    // edges after reset_n, and rx_held is loaded from the port on each of
    // them, so the first pair written is already defined.
    always_ff @(posedge rx_clk) begin
        rx_held    <= rx_fall;
        first_word <= held_counted;
    end

    always_comb begin
        pair.bits   = {held_counted.bits, first_word.bits};
        pair.late0  = {1'b0, held_counted.late0} + {1'b0, first_word.late0};
        pair.early0 = {1'b0, held_counted.early0} + {1'b0, first_word.early0};
        pair.late1  = {1'b0, held_counted.late1} + {1'b0, first_word.late1};
        pair.early1 = {1'b0, held_counted.early1} + {1'b0, first_word.early1};
    end

    always_ff @(posedge rx_clk or negedge reset_n_rx)
        if (!reset_n_rx)
            second <= 1'b0;
        else
            second <= ~second;

    gray_fifo #(.WIDTH($bits(counted_pair_t)), .READ_EDGES(1)) fifo (
        .write_clk     (rx_clk),
        .write_reset_n (reset_n_rx),
        .write_enable  (second),
        .write_data    (pair),
        .read_clk      (clk_core),
        .read_reset_n  (reset_n_core),
        .read_slot     (read_slot),
        .read_valid    (read_valid),
        .read_data     (read_pair),
        .overflow      (overflow),
        .underflow     (underflow)
    );

    // CORE SIDE
    // The first word after reset only fills bits_before, which has no reset,
    // so every word marked valid is defined.
    assign window = {read_pair.bits, bits_before};

    always_ff @(posedge clk_core or negedge reset_n_core) begin
        if (!reset_n_core) begin
            primed <= 1'b0;
            valid  <= 1'b0;
        end else begin
            primed <= primed || read_valid;
            valid  <= primed && read_valid;
        end
    end

    // Only bits_before must hold through a cycle without a word. The other
    // registers are read only with valid, so they are loaded on every edge.
    always_ff @(posedge clk_core)
        if (read_valid)
            bits_before <= read_pair.bits;

    always_ff @(posedge clk_core) begin
        data        <= window[{1'b0, slip} +: 16];
        late_count  <= {1'b0, read_pair.late0} + {1'b0, read_pair.late1};
        early_count <= {1'b0, read_pair.early0} + {1'b0, read_pair.early1};
        d0_ones     <= ones8({read_pair.bits[14], read_pair.bits[12], read_pair.bits[10], read_pair.bits[8],
                              read_pair.bits[6], read_pair.bits[4], read_pair.bits[2], read_pair.bits[0]});
        d1_ones     <= ones8({read_pair.bits[15], read_pair.bits[13], read_pair.bits[11], read_pair.bits[9],
                              read_pair.bits[7], read_pair.bits[5], read_pair.bits[3], read_pair.bits[1]});
        late0_ones  <= read_pair.late0;
        early1_ones <= read_pair.early1;
    end
endmodule
