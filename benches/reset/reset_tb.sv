// Reset release against every lane's receive and transmit clock, with every top output checked for X and Z.
`timescale 1ps/1ps

module reset_tb;
    localparam int LANES = 16;

    logic                 clk_core = 1'b0;
    logic                 clk_bench = 1'b0;
    logic                 reset_n = 1'b0;
    logic                 psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [11:0]          paddr = '0;
    logic [31:0]          pwdata = '0;
    logic [LANES-1:0]     clk_tx = '0;
    logic [LANES-1:0]     rx_clk = '0;
    logic [24*LANES-1:0]  rx_word = '0;
    logic [16*LANES-1:0]  tx_data = '0;
    logic [2*LANES-1:0]   far_request = '0;

    logic [31:0]          prdata;
    logic                 pready, pslverr;
    logic [8*LANES-1:0]   tx_word;
    logic [16*LANES-1:0]  rx_data;
    logic [LANES-1:0]     rx_valid;
    logic [2*LANES-1:0]   request;
    logic [16*LANES-1:0]  therm;
    logic [2*LANES-1:0]   sign;
    logic [24*LANES-1:0]  trims;
    logic [LANES-1:0]     cal, ready, fail;

    norvane_top dut (.*);

    // CLOCKS
    // Each lane's clk_tx and rx_clk have their own phase to the core clock,
    // spread over the period as in the logic bench.
    always begin
        #250 clk_bench = 1'b1;
        clk_core = ~clk_core;
        #250 clk_bench = 1'b0;
    end

    for (genvar n = 0; n < LANES; n++) begin : lane_clocks
        initial begin
            #(31 * n + 13);
            forever begin
                clk_tx[n] = 1'b1;
                #250 clk_tx[n] = 1'b0;
                #250;
            end
        end

        initial begin
            #(31 * n + 7);
            forever begin
                rx_clk[n] = 1'b1;
                #250 rx_clk[n] = 1'b0;
                #250;
            end
        end
    end

    // RECEIVED WORDS
    logic [31:0] noise = 32'h1234_5678;
    always @(negedge clk_bench) begin
        for (int n = 0; n < 24 * LANES; n++) begin
            noise = {noise[30:0], noise[31] ^ noise[21] ^ noise[1] ^ noise[0]};
            rx_word[n] = noise[0];
        end
        for (int n = 0; n < 16 * LANES; n++)
            tx_data[n] = noise[n % 32];
        far_request = request;
    end

    // APB
    task automatic apb_write(input logic [11:0] address, input logic [31:0] value);
        @(negedge clk_core);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = value;
        @(negedge clk_core);
        penable = 1'b1;
        @(negedge clk_core);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    // OUTPUT CHECK
    logic [2047:0] outputs;
    int unknown_total = 0;

    function automatic int unknown_bits();
        int count = 0;
        outputs = {prdata, pready, pslverr, tx_word, rx_data, rx_valid, request,
                   therm, sign, trims, cal, ready, fail};
        for (int n = 0; n < $bits(outputs); n++)
            if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1)
                count++;
        return count;
    endfunction

    localparam int WIDTH = 32 + 2 + 8*LANES + 16*LANES + LANES + 2*LANES + 16*LANES
                         + 2*LANES + 24*LANES + 3*LANES;

    // RELEASE INSTANTS
    // Runs 0 to 15 release reset this long after a rising edge of rx_clk of
    // lane run, and runs 16 to 31 after one of clk_tx of lane run - 16.
    int release_delays [16] = '{0, 1, 7, 31, 124, 125, 249, 250, 251, 499, 2, 60, 188, 312, 376, 498};
    int runs = 2 * LANES;

    initial begin
        if (WIDTH > 2048) $fatal(1, "output vector too narrow");
        void'($value$plusargs("runs=%d", runs));
        if (runs < 1 || runs > 2 * LANES) $fatal(1, "runs must be 1 to %0d, not %0d", 2 * LANES, runs);

        // One output held at X shows that the count sees it.
        if ($test$plusargs("plant_unknown"))
            force cal[3] = 1'bx;

        for (int run = 0; run < runs; run++) begin
            int lane_clock;
            reset_n = 1'b0;
            repeat (5) @(posedge clk_core);
            lane_clock = run % LANES;
            if (run < LANES)
                @(posedge rx_clk[lane_clock]);
            else
                @(posedge clk_tx[lane_clock]);
            #(release_delays[lane_clock]);
            reset_n = 1'b1;

            repeat (8) @(posedge clk_core);
            #100 unknown_total += unknown_bits();

            apb_write(12'h100 + 12'(32 * lane_clock), 32'h0000_2084 | (32'(run) << 8));
            apb_write(12'h004, 32'h0000_ffff);
            repeat (300) @(posedge clk_core);
            #100 unknown_total += unknown_bits();
            $display("release %0d: %0d ps after %0s clock %0d rises, unknown so far %0d",
                     run, release_delays[lane_clock], run < LANES ? "receive" : "transmit", lane_clock,
                     unknown_total);
        end
        $display("output_bits = %0d", WIDTH);
        $display("unknown_outputs = %0d", unknown_total);
        $finish;
    end
endmodule
