// Sixteen lanes with their own clocks, looped back through the sideband, for the cocotb logic bench.
`timescale 1ps/1ps

module logic_tb;
    localparam int LANES     = 16;
    localparam int QUEUE     = 16;
    localparam int DEEP      = 8;       // words queued ahead for a lane that walks several periods
    localparam int SWEEP_PS  = 249;

    logic                 clk_core = 1'b0;
    logic                 clk_bench = 1'b0;
    logic                 reset_n = 1'b0;
    logic                 psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [11:0]          paddr = '0;
    logic [31:0]          pwdata = '0;
    logic [LANES-1:0]     clk_tx = '0;
    logic [LANES-1:0]     rx_clk = '0;
    logic [24*LANES-1:0]  rx_word_sent = '0;
    logic [24*LANES-1:0]  rx_word = '0;
    logic [8*LANES-1:0]   tx_seen = '0;
    logic [16*LANES-1:0]  tx_data = '0;
    logic [2*LANES-1:0]   far_request;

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

    // BENCH CONTROL, set by the cases
    logic [LANES-1:0]     sweeping = '0;           // both lane clocks sweep SWEEP_PS either way
    logic [LANES-1:0]     walking_later = '0;      // both lane clocks walk 1 ps a core cycle
    logic [LANES-1:0]     walking_earlier = '0;
    logic [LANES-1:0]     deep = '0;               // DEEP words queued each way
    logic                 restart = 1'b0;          // rising: offsets and sweep tick to 0; falling: queues refilled
    logic [16*LANES-1:0]  offsets;                 // signed ps, read by the cases

    // Each lane's transmitter is its own far end, so the request loops back.
    assign far_request = request;

    norvane_top top (.*);

    // LANE STATUS FOR THE BENCH
    logic [3*LANES-1:0] lane_state;
    logic [4*LANES-1:0] lane_slip;
    logic [8*LANES-1:0] lane_turns;
    logic [4*LANES-1:0] lane_fifo_flags;

    for (genvar n = 0; n < LANES; n++) begin : status
        assign lane_state[3*n +: 3]      = top.lanes[n].one.core.state;
        assign lane_slip[4*n +: 4]       = top.lanes[n].one.core.slip;
        assign lane_turns[8*n +: 8]      = top.lanes[n].one.core.quarter_turns;
        assign lane_fifo_flags[4*n +: 4] = top.lanes[n].one.core.fifo_flags;
    end

    // CLOCKS
    // The core clock and the bench clock, on whose falling edge the cases
    // step, rise together. Lane n's clk_tx rises 31n + 13 ps and its rx_clk
    // 31n + 7 ps after a falling bench edge, so both are spread over the
    // period against the core clock. The swept lanes rise 250 and 251 ps after
    // it, so that a sweep of SWEEP_PS either way never passes an edge of the
    // bench's own queues below.
    logic sweep_tick = 1'b0;

    function automatic int tx_phase(int n);
        return n < 2 ? 250 : 31 * n + 13;
    endfunction

    function automatic int rx_phase(int n);
        return n < 2 ? 251 : 31 * n + 7;
    endfunction

    always begin
        #250 clk_bench = 1'b1;
        clk_core = ~clk_core;
        #250 clk_bench = 1'b0;
    end

    // Each restart takes the tick back to 0, so that a sweep takes the same
    // steps whatever ran before.
    always @(posedge clk_core)
        sweep_tick <= ~sweep_tick;

    always @(posedge restart)
        sweep_tick <= 1'b0;

    for (genvar n = 0; n < LANES; n++) begin : lane_clocks
        int offset = 0;
        int direction = n % 2 ? -1 : 1;

        // Each clock takes the offset's change since its last period into
        // its next one, so both clocks of a lane walk together. The return from
        // a walk of more than 250 ps later skips whole periods, because a
        // negative delay would stop the clock for good.
        initial begin
            int applied = 0;
            int change, low;
            #(tx_phase(n));
            forever begin
                clk_tx[n] = 1'b1;
                #250 clk_tx[n] = 1'b0;
                change = offset - applied;
                applied = offset;
                low = 250 + change;
                while (low <= 0)
                    low = low + 500;
                #(low);
            end
        end

        initial begin
            int applied = 0;
            int change, low;
            #(rx_phase(n));
            forever begin
                rx_clk[n] = 1'b1;
                #250 rx_clk[n] = 1'b0;
                change = offset - applied;
                applied = offset;
                low = 250 + change;
                while (low <= 0)
                    low = low + 500;
                #(low);
            end
        end

        // A sweep moves 1 ps every second core cycle and turns at SWEEP_PS.
        always @(posedge clk_core) begin
            if (walking_later[n])
                offset = offset + 1;
            else if (walking_earlier[n])
                offset = offset - 1;
            else if (sweeping[n] && sweep_tick) begin
                if (offset + direction > SWEEP_PS || offset + direction < -SWEEP_PS)
                    direction = -direction;
                offset = offset + direction;
            end
        end

        always @(posedge restart) begin
            offset = 0;
            direction = n % 2 ? -1 : 1;
        end

        assign offsets[16*n +: 16] = 16'(offset);
    end

    // CODE AT THE INTERPOLATOR
    // pi takes therm and sign into its own flops on the rising edge of ck2,
    // which is rx_clk here, and the cases run each lane's model on that
    // retimed code. The SDC budgets both as core outputs with 400 ps of
    // output delay, so they may reach pi up to 600 ps after the clk_core
    // edge. They are delayed here by the whole 600 ps, because the latest
    // arrival gives the longest loop. The delayed update is nonblocking, so
    // a code that arrives on an rx_clk edge itself is taken on the next one.
    logic [16*LANES-1:0]  therm_at_pi = '0;
    logic [2*LANES-1:0]   sign_at_pi = '0;
    logic [16*LANES-1:0]  therm_retimed = '0;      // read by the cases
    logic [2*LANES-1:0]   sign_retimed = '0;

    always @(therm, sign) begin
        therm_at_pi <= #600 therm;
        sign_at_pi  <= #600 sign;
    end

    for (genvar n = 0; n < LANES; n++) begin : code_flops
        always @(posedge rx_clk[n]) begin
            therm_retimed[16*n +: 16] <= therm_at_pi[16*n +: 16];
            sign_retimed[2*n +: 2]    <= sign_at_pi[2*n +: 2];
        end
    end

    // BENCH QUEUES
    // The cases step once a bench clock period, while each lane runs on its
    // own clocks. Each lane's tx_word is taken half a period after its own
    // clk_tx edge and queued for the next rising bench edge, and each word
    // the cases write on a falling bench edge is queued for the lane's next
    // rx_clk edge. A lane at a fixed phase, or swept, keeps one word in each
    // queue between the two edges, as the cases saw before the lanes had
    // their own clocks. A walked lane starts with DEEP words in each.
    //
    // The transmit FIFO reads a core word 2 to 2.5 words after its write,
    // and its first clk_tx edge after the write decides which. A lane whose
    // clk_tx rises within 250 ps after a core edge therefore sends each word
    // half a word sooner, on the other half-word of the bench's steps. Such a
    // lane's transmit queue holds one word more, so that every lane's words
    // reach the bench on the same half-word, as the word_offsets case needs
    // for its sixteen word boundaries.
    for (genvar n = 0; n < LANES; n++) begin : queues
        logic [7:0]  tx_queue [QUEUE];
        logic [23:0] rx_queue [QUEUE];
        int tx_in = 4 * QUEUE, tx_out = 4 * QUEUE, rx_in = 4 * QUEUE, rx_out = 4 * QUEUE;
        logic tx_pushed = 1'b0, rx_pushed = 1'b0;    // the last event was a push

        initial
            for (int k = 0; k < QUEUE; k++) begin
                tx_queue[k] = '0;
                rx_queue[k] = '0;
            end

        always @(negedge clk_tx[n]) begin
            tx_queue[tx_in % QUEUE] = tx_word[8*n +: 8];
            tx_in = tx_in + 1;
            tx_pushed = 1'b1;
        end

        always @(posedge clk_bench) begin
            tx_seen[8*n +: 8] = tx_queue[tx_out % QUEUE];
            tx_out = tx_out + 1;
            tx_pushed = 1'b0;
        end

        always @(negedge clk_bench) begin
            #1 rx_queue[rx_in % QUEUE] = rx_word_sent[24*n +: 24];
            rx_in = rx_in + 1;
            rx_pushed = 1'b1;
        end

        // deser4 launches each word on its own receive clock, 13 to 60 ps
        // after the rising edge.
        always @(posedge rx_clk[n]) begin
            rx_word[24*n +: 24] <= #15 rx_queue[rx_out % QUEUE];
            rx_out = rx_out + 1;
            rx_pushed = 1'b0;
        end

        // A refill leaves the word just pushed, if any, for the next pop.
        always @(negedge restart) begin
            int after_core;
            after_core = ((tx_phase(n) + lane_clocks[n].offset - 250) % 500 + 500) % 500;
            tx_out = tx_in - int'(tx_pushed) - (deep[n] ? DEEP : 0) - int'(after_core > 0 && after_core <= 250);
            rx_out = rx_in - int'(rx_pushed) - (deep[n] ? DEEP : 0);
        end
    end
endmodule
