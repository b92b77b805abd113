// Four-deep FIFO with Gray pointers between two clocks of the same word rate, with over- and underflow events.
`timescale 1ps/1ps

module gray_fifo #(
    parameter int WIDTH      = 32,
    parameter int READ_EDGES = 1            // read-clock edges a word, 1 or 2
) (
    input  logic             write_clk,
    input  logic             write_reset_n,
    input  logic             write_enable,
    input  logic [WIDTH-1:0] write_data,

    input  logic             read_clk,
    input  logic             read_reset_n,
    output logic             read_slot,     // a word was due at the last edge
    output logic             read_valid,    // and read_data holds it
    output logic [WIDTH-1:0] read_data,
    output logic             overflow,      // for one read-clock edge
    output logic             underflow
);
    // The reader sees the write pointer two of its own edges late, which is
    // SYNC_WORDS words. An entry is therefore read no sooner than SYNC_WORDS
    // words after it was written, and it must be read within four words,
    // before the writer comes round to it again.
    localparam int         SYNC_WORDS     = 2 / READ_EDGES;
    localparam logic [2:0] OVERFLOW_LEVEL = 3'(5 - SYNC_WORDS);
    localparam logic [7:0] OVERFLOW_FROM  = 8'hff << OVERFLOW_LEVEL;   // at a read pointer of 0

    logic [WIDTH-1:0] memory [4];
    logic [2:0]       write_binary, write_gray;
    logic [2:0]       write_gray_sync1, write_gray_sync2;
    logic [7:0]       write_position;       // one-hot, the synchronised write pointer
    logic [7:0]       read_position;        // one-hot, the read pointer
    logic [7:0]       overflow_positions;   // write positions OVERFLOW_LEVEL or more ahead of it
    logic [3:0]       read_entry;           // one-hot, the entry due
    logic             empty;                // no entry announced and not yet read
    logic             started;
    logic [1:0]       start_edges;          // read edges since the first entry was announced
    logic [1:0]       start_wait;
    logic             start_read;
    logic             between;              // READ_EDGES 2: the edge after a slot
    logic             slot;
    logic             skip;
    logic             load;
    logic             advance, advance_two; // step the read pointer, by one or two
    logic [WIDTH-1:0] due_word, next_word;

    // WRITE SIDE
    // Writes never wait for space: both sides run at one word a core cycle
    // from the forwarded clock. Only the pointers are reset. An entry is read
    // only once the pointer that announces it has passed, so the storage
    // needs no reset.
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

    // POINTER COMPARISON
    // The read pointer is held one-hot over its eight values, with the write
    // positions that mean overflow in a register beside it, so that a slot
    // decides from a decode of the synchroniser ANDed with registers instead
    // of a Gray-to-binary conversion, a subtraction and a compare, which take
    // too long for the transmit reader's 500 ps cycle. The decisions are
    // those of the count of entries waiting, on the same edges: empty where
    // it is 0, skip where it is OVERFLOW_LEVEL or more.
    for (genvar value = 0; value < 8; value++) begin : decode
        assign write_position[value] = write_gray_sync2 == 3'(value ^ (value >> 1));
    end

    assign empty = |(write_position & read_position);

    // START
    // The first read is placed near the middle of the window in which an
    // entry is both announced and not yet written again, so that the phase
    // can walk at least half a word either way before a flag is raised. With
    // two read edges a word the reader counts two edges past the first
    // announcement, which reads each entry 2 to 2.5 words after its write.
    // With one edge a word it cannot see half a word on its own edges, so the
    // first write's Gray bit 0 is also taken on the falling read edge: when
    // that sample has it no later than the rising-edge synchroniser, the
    // write came in the first half of the read cycle and is read at once,
    // otherwise one edge later, which reads each entry 2.5 to 3.5 words after
    // its write. The sample decides only this one wait, so a metastable
    // value costs nothing beyond one of the two placements.
    if (READ_EDGES == 1) begin : half_cycle
        logic early_fall;
        logic [1:0] early_sync;

        // early_fall has no reset, because on a falling-edge flop the reset's
        // route across the die gets only half a read cycle. It is read only
        // through early_sync, which reset holds. A write made before the
        // reader's release is therefore seen from the last falling edge in
        // reset rather than from the first one after it.
        always_ff @(negedge read_clk)
            early_fall <= write_gray[0];

        always_ff @(posedge read_clk or negedge read_reset_n)
            if (!read_reset_n)
                early_sync <= '0;
            else
                early_sync <= {early_sync[0], early_fall};

        assign start_wait = early_sync[1] ? 2'd0 : 2'd1;
    end else begin : whole_cycle
        assign start_wait = 2'd2;
    end

    // An entry announced stays announced until reading starts, so only a
    // start that does not wait needs the compare, and the start with two
    // read edges a word is decided from registers alone.
    assign start_read = !started && start_edges >= start_wait && (start_edges != 2'd0 || !empty);
    assign slot       = start_read || (started && (READ_EDGES == 1 || !between));

    // FLAGS
    // Underflow: a slot finds no announced entry. Nothing is read, and the
    // reader tries again at the next slot, so the FIFO holds one word more
    // from then on. Overflow: a slot finds OVERFLOW_LEVEL entries announced,
    // which can only be when the writer has already written the entry due
    // again. That entry is dropped and the next one read, so the FIFO holds
    // one word fewer from then on. The synchroniser's delay is a whole number
    // of read edges, so the count at a slot tells how long ago the entry due
    // was written. Underflow is therefore exact. Overflow is exact while the
    // phases hold still, but while the writer walks earlier an entry already
    // written again can be read for up to two slots before the flag is
    // raised, because the count sees the write of a later entry.
    assign skip = |(write_position & overflow_positions);
    assign load = slot && !empty;

    // POINTER STEP
    // One entry on, or two past a skipped one. With two read edges a word the
    // pointer steps on the edge after the slot, from the slot's registered
    // outcome, which takes the decision off the pointer's path. The pointer
    // is next compared at the following slot, and before the first slot
    // nothing steps it.
    if (READ_EDGES == 1) begin : step_at_slot
        assign advance     = load;
        assign advance_two = skip;
    end else begin : step_after_slot
        assign advance     = read_valid;
        assign advance_two = overflow;
    end

    always_ff @(posedge read_clk or negedge read_reset_n) begin
        if (!read_reset_n) begin
            read_position      <= 8'd1;
            overflow_positions <= OVERFLOW_FROM;
            read_entry         <= 4'd1;
            started            <= 1'b0;
            start_edges        <= '0;
            between            <= 1'b0;
            read_slot          <= 1'b0;
            read_valid         <= 1'b0;
            overflow           <= 1'b0;
            underflow          <= 1'b0;
        end else begin
            if (!started && !empty && start_edges != 2'd3)
                start_edges <= start_edges + 2'd1;
            started    <= started || start_read;
            between    <= slot;
            read_slot  <= slot;
            read_valid <= load;
            overflow   <= slot && skip;
            underflow  <= slot && empty;
            if (advance && advance_two) begin
                read_position      <= {read_position[5:0], read_position[7:6]};
                overflow_positions <= {overflow_positions[5:0], overflow_positions[7:6]};
                read_entry         <= {read_entry[1:0], read_entry[3:2]};
            end else if (advance) begin
                read_position      <= {read_position[6:0], read_position[7]};
                overflow_positions <= {overflow_positions[6:0], overflow_positions[7]};
                read_entry         <= {read_entry[2:0], read_entry[3]};
            end
        end
    end

    // READ DATA
    // The entry due and the one after it are selected from registers alone,
    // in parallel with the slot's decision.
    assign due_word  = {WIDTH{read_entry[0]}} & memory[0] | {WIDTH{read_entry[1]}} & memory[1]
                     | {WIDTH{read_entry[2]}} & memory[2] | {WIDTH{read_entry[3]}} & memory[3];
    assign next_word = {WIDTH{read_entry[3]}} & memory[0] | {WIDTH{read_entry[0]}} & memory[1]
                     | {WIDTH{read_entry[1]}} & memory[2] | {WIDTH{read_entry[2]}} & memory[3];

    // With two read edges a word both words are registered on every edge,
    // with the slot's outcome as a one-hot select beside them, so read_data
    // is an AND-OR after registers rather than a register. It shows each
    // slot's word after the same edge as a register would, and the reader
    // takes it on the next edge. The selects have no reset: reset holds the
    // slot off, so the first edge in reset loads take_held.
    if (READ_EDGES == 1) begin : select_at_slot
        always_ff @(posedge read_clk)
            if (load)
                read_data <= skip ? next_word : due_word;
    end else begin : select_after_slot
        logic [WIDTH-1:0] due_held, next_held, word_held;
        logic             take_due, take_next, take_held;

        always_ff @(posedge read_clk) begin
            due_held  <= due_word;
            next_held <= next_word;
            word_held <= read_data;
            take_due  <= load && !skip;
            take_next <= load && skip;
            take_held <= !load;
        end

        assign read_data = {WIDTH{take_due}} & due_held | {WIDTH{take_next}} & next_held
                         | {WIDTH{take_held}} & word_held;
    end
endmodule
