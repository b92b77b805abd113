// Four-deep FIFO with Gray pointers from a lane's receive clock into the core clock.
`timescale 1ps/1ps

module gray_fifo #(
    parameter int WIDTH = 48
) (
    input  logic             write_clk,
    input  logic             write_reset_n,
    input  logic             write_enable,
    input  logic [WIDTH-1:0] write_data,

    input  logic             read_clk,
    input  logic             read_reset_n,
    output logic             read_valid,
    output logic [WIDTH-1:0] read_data
);
    logic [WIDTH-1:0] memory [4];
    logic [2:0] write_binary, write_gray;
    logic [2:0] read_binary;
    logic [2:0] write_gray_sync1, write_gray_sync2;
    logic [2:0] write_sync_binary;
    logic       not_empty;

    // WRITE SIDE
    // Writes never wait for space. Both sides run at one word a core cycle
    // from the forwarded clock, and an entry is read at most three core
    // cycles after it is written, so the fourth entry is never overwritten.
    // Only the pointers are reset. An entry is read only once the pointer
    // that announces it has passed, so the storage needs no reset.
    always_ff @(posedge write_clk or negedge write_reset_n) begin
        if (!write_reset_n) begin
            write_binary <= '0;
            write_gray   <= '0;
        end else if (write_enable) begin
            write_binary <= write_binary + 3'd1;
            write_gray   <= (write_binary + 3'd1) ^ ((write_binary + 3'd1) >> 1);
        end
    end

    always_ff @(posedge write_clk)
        if (write_enable)
            memory[write_binary[1:0]] <= write_data;

    // READ SIDE
    always_ff @(posedge read_clk or negedge read_reset_n) begin
        if (!read_reset_n) begin
            write_gray_sync1 <= '0;
            write_gray_sync2 <= '0;
        end else begin
            write_gray_sync1 <= write_gray;
            write_gray_sync2 <= write_gray_sync1;
        end
    end

    always_comb begin
        write_sync_binary[2] = write_gray_sync2[2];
        write_sync_binary[1] = write_sync_binary[2] ^ write_gray_sync2[1];
        write_sync_binary[0] = write_sync_binary[1] ^ write_gray_sync2[0];
    end

    assign not_empty = write_sync_binary != read_binary;

    always_ff @(posedge read_clk or negedge read_reset_n) begin
        if (!read_reset_n) begin
            read_binary <= '0;
            read_valid  <= 1'b0;
        end else begin
            read_valid <= not_empty;
            if (not_empty)
                read_binary <= read_binary + 3'd1;
        end
    end

    always_ff @(posedge read_clk)
        if (not_empty)
            read_data <= memory[read_binary[1:0]];
endmodule
