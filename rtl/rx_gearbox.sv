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
    output logic [3:0]  early1_ones
);
    logic [23:0] rx_held;
    logic [23:0] first_word;
    logic        second;
    logic        write_enable;
    logic [47:0] pair;
    logic        read_valid;
    logic [47:0] read_pair;
    logic [15:0] bits_now;
    logic [15:0] bits_before;
    logic [31:0] window;

    // RECEIVE CLOCK SIDE
    always_ff @(posedge rx_clk or negedge reset_n_rx) begin
        if (!reset_n_rx) begin
            rx_held      <= '0;
            first_word   <= '0;
            second       <= 1'b0;
            write_enable <= 1'b0;
            pair         <= '0;
        end else begin
            rx_held      <= rx_word;
            second       <= ~second;
            write_enable <= second;
            if (second)
                pair <= {rx_held, first_word};
            else
                first_word <= rx_held;
        end
    end

    gray_fifo #(.WIDTH(48)) fifo (
        .write_clk     (rx_clk),
        .write_reset_n (reset_n_rx),
        .write_enable  (write_enable),
        .write_data    (pair),
        .read_clk      (clk_core),
        .read_reset_n  (reset_n_core),
        .read_valid    (read_valid),
        .read_data     (read_pair)
    );

    // CORE SIDE
    // out0..3 are D0 bits m..m+3 and out4..7 D1 bits m..m+3, received as
    // D0(m), D1(m), D0(m+1), ... so the two are interleaved.
    always_comb begin
        for (int half = 0; half < 2; half++)
            for (int n = 0; n < 4; n++) begin
                bits_now[8*half + 2*n]     = read_pair[24*half + n];
                bits_now[8*half + 2*n + 1] = read_pair[24*half + 4 + n];
            end
    end

    function automatic logic [3:0] ones8(input logic [3:0] a, input logic [3:0] b);
        logic [3:0] sum;
        sum = '0;
        for (int n = 0; n < 4; n++)
            sum = sum + {3'd0, a[n]} + {3'd0, b[n]};
        return sum;
    endfunction

    assign window = {bits_now, bits_before};

    always_ff @(posedge clk_core or negedge reset_n_core) begin
        if (!reset_n_core) begin
            bits_before <= '0;
            valid       <= 1'b0;
            data        <= '0;
            late_count  <= '0;
            early_count <= '0;
            d0_ones     <= '0;
            d1_ones     <= '0;
            late0_ones  <= '0;
            early1_ones <= '0;
        end else begin
            valid <= read_valid;
            if (read_valid) begin
                bits_before <= bits_now;
                data        <= window[{1'b0, slip} +: 16];
                late_count  <= {1'b0, ones8(read_pair[11:8], read_pair[35:32])}
                             + {1'b0, ones8(read_pair[19:16], read_pair[43:40])};
                early_count <= {1'b0, ones8(read_pair[15:12], read_pair[39:36])}
                             + {1'b0, ones8(read_pair[23:20], read_pair[47:44])};
                d0_ones     <= ones8(read_pair[3:0], read_pair[27:24]);
                d1_ones     <= ones8(read_pair[7:4], read_pair[31:28]);
                late0_ones  <= ones8(read_pair[11:8], read_pair[35:32]);
                early1_ones <= ones8(read_pair[23:20], read_pair[47:44]);
            end
        end
    end
endmodule
