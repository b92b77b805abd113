// One lane's datapath, phase loop and sequencer, between the serialiser, the deserialiser and the lane registers.
`timescale 1ps/1ps

module lane_core (
    input  logic        clk_core,
    input  logic        reset_n_core,
    input  logic        clk_tx,           // this lane's serialiser clock (ck2tx)
    input  logic        rx_clk,
    input  logic        reset_n,          // asynchronous, released per domain here

    // CONFIGURATION
    input  logic        enable,
    input  logic [3:0]  kp,
    input  logic [3:0]  ki,
    input  logic [5:0]  start_code,
    input  logic [1:0]  pattern,          // 0 far request, 1 data, 2 PRBS7, 3 marker
    input  logic        trim_override,
    input  logic [23:0] trim_values,
    input  logic        error_clear,
    input  logic        fifo_clear,

    // DATA AND SIDEBAND
    input  logic [15:0] tx_data,
    input  logic [1:0]  far_request,
    output logic [7:0]  tx_word,
    input  logic [23:0] rx_word,
    output logic [15:0] rx_data,
    output logic        rx_valid,
    output logic [1:0]  request,

    // ANALOG CONTROL
    output logic [15:0] therm,
    output logic [1:0]  sign,
    output logic [23:0] trims,
    output logic        cal,

    // STATUS
    output logic [2:0]  state,
    output logic [2:0]  fail_code,
    output logic [5:0]  code,
    output logic [3:0]  slip,
    output logic [3:0]  trim_flags,
    output logic [15:0] lock_words,
    output logic [31:0] error_count,
    output logic [7:0]  quarter_turns,
    output logic [3:0]  fifo_flags        // transmit under- and overflow, receive under- and overflow
);
    // The lane has no parameters, because it is hardened once and placed
    // sixteen times. The gearbox and the aligner take their one marker word
    // by default (tests/test_rtl_marker.py holds the two equal).

    logic        reset_n_rx, reset_n_tx;
    logic        tx_overflow, tx_underflow, rx_overflow, rx_underflow;
    logic        valid;
    logic [15:0] data;
    logic [4:0]  late_count, early_count;
    logic [3:0]  d0_ones, d1_ones, late0_ones, early1_ones;
    logic        error_checked, word_error;
    logic [4:0]  error_bits;
    logic        quarter_step;
    logic        loop_load, loop_run, acquiring;
    logic        trim_start, trim_done;
    logic [23:0] trim_found;
    logic        align_start, aligned;
    logic        cal_next;
    logic [15:0] therm_next;
    logic [1:0]  sign_next;

    reset_sync rx_reset (.clk(rx_clk), .reset_n_in(reset_n), .reset_n(reset_n_rx));
    reset_sync tx_reset (.clk(clk_tx), .reset_n_in(reset_n), .reset_n(reset_n_tx));

    // TRANSMIT
    tx_gearbox transmit (
        .clk_core     (clk_core),
        .reset_n_core (reset_n_core),
        .pattern      (pattern),
        .data         (tx_data),
        .far_request  (far_request),
        .overflow     (tx_overflow),
        .underflow    (tx_underflow),
        .clk_tx       (clk_tx),
        .reset_n_tx   (reset_n_tx),
        .tx_word      (tx_word)
    );

    // RECEIVE
    rx_gearbox receive (
        .rx_clk       (rx_clk),
        .reset_n_rx   (reset_n_rx),
        .rx_word      (rx_word),
        .clk_core     (clk_core),
        .reset_n_core (reset_n_core),
        .slip         (slip),
        .valid        (valid),
        .data         (data),
        .late_count   (late_count),
        .early_count  (early_count),
        .d0_ones      (d0_ones),
        .d1_ones      (d1_ones),
        .late0_ones   (late0_ones),
        .early1_ones  (early1_ones),
        .overflow     (rx_overflow),
        .underflow    (rx_underflow)
    );

    assign rx_data  = valid ? data : '0;
    assign rx_valid = valid;

    prbs7_check prbs_check (
        .clk        (clk_core),
        .reset_n    (reset_n_core),
        .valid      (valid),
        .word       (data),
        .checked    (error_checked),
        .word_error (word_error),
        .error_bits (error_bits)
    );

    // PHASE LOOP
    mirror_detector mirror (
        .clk           (clk_core),
        .reset_n       (reset_n_core),
        .active        (acquiring),
        .valid         (valid),
        .voted         (late_count != 5'd0 || early_count != 5'd0),
        .error_checked (error_checked),
        .word_error    (word_error),
        .code          (code),
        .quarter_step  (quarter_step),
        .quarter_turns (quarter_turns)
    );

    loop_filter loop (
        .clk          (clk_core),
        .reset_n      (reset_n_core),
        .load         (loop_load),
        .start_code   (start_code),
        .update       (loop_run && valid),
        .quarter_step (quarter_step),
        .late         (late_count),
        .early        (early_count),
        .kp           (kp),
        .ki           (ki),
        .code         (code)
    );

    code_lines lines (.code(code), .therm(therm_next), .sign(sign_next));

    // TRIM AND ALIGNMENT
    trim_search trim (
        .clk         (clk_core),
        .reset_n     (reset_n_core),
        .start       (trim_start),
        .valid       (valid),
        .d0_ones     (d0_ones),
        .d1_ones     (d1_ones),
        .late0_ones  (late0_ones),
        .early1_ones (early1_ones),
        .trims       (trim_found),
        .done        (trim_done),
        .flags       (trim_flags)
    );

    word_align align (
        .clk     (clk_core),
        .reset_n (reset_n_core),
        .start   (align_start),
        .valid   (valid),
        .data    (data),
        .slip    (slip),
        .aligned (aligned)
    );

    // SEQUENCER
    lane_sequencer sequencer (
        .clk           (clk_core),
        .reset_n       (reset_n_core),
        .enable        (enable),
        .valid         (valid),
        .trim_override (trim_override),
        .trim_done     (trim_done),
        .trim_flags    (trim_flags),
        .error_checked (error_checked),
        .word_error    (word_error),
        .aligned       (aligned),
        .state         (state),
        .fail_code     (fail_code),
        .request       (request),
        .cal           (cal_next),
        .loop_load     (loop_load),
        .loop_run      (loop_run),
        .acquiring     (acquiring),
        .trim_start    (trim_start),
        .align_start   (align_start),
        .lock_words    (lock_words)
    );

    // ERROR COUNT
    // The count saturates, so it adds only up to ffff_ffe0. The upper 27 bits
    // are three 9-bit blocks, each incremented on its own and taken when the
    // low add carries into it, because a single 32-bit add was mapped as a
    // ripple chain that missed the cycle at the slow corner.
    logic [5:0]  error_low;
    logic [26:0] error_high;
    logic [2:0]  error_block_ones;
    logic [2:0]  error_block_carry;
    logic        error_saturated;

    always_comb begin
        error_low = {1'b0, error_count[4:0]} + {1'b0, error_bits};
        for (int block = 0; block < 3; block++)
            error_block_ones[block] = &error_count[5 + 9*block +: 9];
        error_block_carry[0] = error_low[5];
        error_block_carry[1] = error_low[5] && error_block_ones[0];
        error_block_carry[2] = error_low[5] && error_block_ones[0] && error_block_ones[1];
        for (int block = 0; block < 3; block++)
            error_high[9*block +: 9] = error_block_carry[block] ? error_count[5 + 9*block +: 9] + 9'd1
                                                                 : error_count[5 + 9*block +: 9];
        error_saturated = &error_block_ones && error_count[4:0] != 5'd0;
    end

    // OUTPUT REGISTERS
    always_ff @(posedge clk_core or negedge reset_n_core) begin
        if (!reset_n_core) begin
            therm       <= '0;
            sign        <= '0;
            trims       <= {4{6'd32}};
            cal         <= 1'b0;
            error_count <= '0;
            fifo_flags  <= '0;
        end else begin
            therm <= therm_next;
            sign  <= sign_next;
            trims <= trim_override ? trim_values : trim_found;
            cal   <= cal_next && !trim_override;
            if (error_clear)
                error_count <= '0;
            else if (state == 3'd5 && error_checked && !error_saturated)
                error_count <= {error_high, error_low[4:0]};

            // The flags are sticky until a write to STATUS. A transmit event
            // reaches the core two to four cycles after it happened, so one
            // in the last cycles before a clear can still set its flag after it.
            fifo_flags <= (fifo_clear ? 4'd0 : fifo_flags) | {tx_underflow, tx_overflow, rx_underflow, rx_overflow};
        end
    end
endmodule
