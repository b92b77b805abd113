// Lane bring-up sequencer from reset through trim, acquisition, alignment and check to ready.
`timescale 1ps/1ps

module lane_sequencer #(
    parameter int RESET_WORDS     = 16,    // valid words before the trim starts
    parameter int CLEAN_WORDS     = 128,   // error-free words that end ACQUIRE and CHECK
    parameter int RESET_TIMEOUT   = 64,
    parameter int TRIM_TIMEOUT    = 1024,
    parameter int ACQUIRE_TIMEOUT = 4096,
    parameter int ALIGN_TIMEOUT   = 512,
    parameter int CHECK_TIMEOUT   = 1024,
    parameter int SETTLE_WORDS    = 10     // cal release to clean votes at the loop, as in trim_search
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       valid,
    input  logic       trim_override,
    input  logic       trim_done,
    input  logic [3:0] trim_flags,
    input  logic       error_checked,
    input  logic       word_error,
    input  logic       aligned,
    output logic [2:0] state,
    output logic [2:0] fail_code,
    output logic [1:0] request,         // far transmitter: 0 data, 1 PRBS7, 2 marker
    output logic       cal,
    output logic       loop_load,
    output logic       loop_run,
    output logic       acquiring,
    output logic       trim_start,
    output logic       align_start,
    output logic [15:0] lock_words
);
    localparam logic [2:0] RESET   = 3'd0;
    localparam logic [2:0] TRIM    = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] ALIGN   = 3'd3;
    localparam logic [2:0] CHECK   = 3'd4;
    localparam logic [2:0] READY   = 3'd5;
    localparam logic [2:0] FAIL    = 3'd6;

    localparam logic [2:0] FAIL_RESET        = 3'd1;
    localparam logic [2:0] FAIL_TRIM_TIMEOUT = 3'd2;
    localparam logic [2:0] FAIL_TRIM_FLAG    = 3'd3;
    localparam logic [2:0] FAIL_ACQUIRE      = 3'd4;
    localparam logic [2:0] FAIL_ALIGN        = 3'd5;
    localparam logic [2:0] FAIL_CHECK        = 3'd6;

    logic [2:0]  next_state;
    logic [2:0]  next_fail;
    logic [12:0] words;                 // enabled core cycles in this state
    logic [7:0]  clean;
    logic [4:0]  valid_words;
    logic        settling;              // cal words still in the receive pipeline

    // NEXT STATE
    always_comb begin
        next_state = state;
        next_fail  = fail_code;
        case (state)
            RESET:
                if (enable && valid_words == 5'(RESET_WORDS))
                    next_state = TRIM;
                else if (enable && words == 13'(RESET_TIMEOUT)) begin
                    next_state = FAIL;
                    next_fail  = FAIL_RESET;
                end
            TRIM:
                if (trim_override)
                    next_state = ACQUIRE;
                else if (trim_done && words != 13'd0) begin
                    if (trim_flags != 4'd0) begin
                        next_state = FAIL;
                        next_fail  = FAIL_TRIM_FLAG;
                    end else
                        next_state = ACQUIRE;
                end else if (words == 13'(TRIM_TIMEOUT)) begin
                    next_state = FAIL;
                    next_fail  = FAIL_TRIM_TIMEOUT;
                end
            ACQUIRE:
                if (clean == 8'(CLEAN_WORDS))
                    next_state = ALIGN;
                else if (words == 13'(ACQUIRE_TIMEOUT)) begin
                    next_state = FAIL;
                    next_fail  = FAIL_ACQUIRE;
                end
            ALIGN:
                if (aligned && words != 13'd0)
                    next_state = CHECK;
                else if (words == 13'(ALIGN_TIMEOUT)) begin
                    next_state = FAIL;
                    next_fail  = FAIL_ALIGN;
                end
            CHECK:
                if (clean == 8'(CLEAN_WORDS))
                    next_state = READY;
                else if (words == 13'(CHECK_TIMEOUT)) begin
                    next_state = FAIL;
                    next_fail  = FAIL_CHECK;
                end
            READY, FAIL: ;
            default:
                next_state = FAIL;
        endcase
        if (!enable) begin
            next_state = RESET;
            next_fail  = '0;
        end
    end

    // STATE AND COUNTERS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= RESET;
            fail_code   <= '0;
            words       <= '0;
            clean       <= '0;
            valid_words <= '0;
            trim_start  <= 1'b0;
            align_start <= 1'b0;
            lock_words  <= '0;
        end else begin
            state       <= next_state;
            fail_code   <= next_fail;
            trim_start  <= next_state == TRIM && state != TRIM && !trim_override;
            align_start <= next_state == ALIGN && state != ALIGN;

            // Words are held at zero while the lane is disabled, so that the RESET
            // time-out runs from the enable and not from the entry into RESET.
            if (next_state != state || !enable) begin
                words <= '0;
                clean <= '0;
            end else begin
                if (words != 13'h1fff)
                    words <= words + 13'd1;
                if (error_checked)
                    clean <= word_error ? 8'd0 : clean + 8'd1;
            end

            // Words that arrive before the enable do not count.
            if (state != RESET || !enable)
                valid_words <= '0;
            else if (valid && valid_words != 5'(RESET_WORDS))
                valid_words <= valid_words + 5'd1;

            if (state == RESET)
                lock_words <= '0;
            else if (state == ACQUIRE && lock_words != 16'hffff)
                lock_words <= lock_words + 16'd1;
        end
    end

    // OUTPUTS
    // The receive pipeline still carries words sampled under cal when ACQUIRE
    // starts, and their votes would charge the integral, so the loop is held
    // loaded and the mirror detector idle until those words have passed.
    always_comb begin
        settling  = state == ACQUIRE && words < 13'(SETTLE_WORDS);
        cal       = state == TRIM;
        loop_load = state == RESET || state == TRIM || settling;
        loop_run  = state == ACQUIRE || state == ALIGN || state == CHECK || state == READY;
        acquiring = state == ACQUIRE && !settling;
        case (state)
            ALIGN:        request = 2'd2;
            READY, FAIL:  request = 2'd0;
            default:      request = 2'd1;
        endcase
    end
endmodule
