// Sinc2 decimator by 512, with out-of-range flags
//
// A word is flagged over range when one of the two frames that it spans, or the frame before them,
// held no zero, and under range when one of them held no one. The frame before counts because the loop
// repays an excursion's lost charge with extra ones (or zeros) after it, which biases the next
// word. Frames before reset count as neither.

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [18:0] word,
    output logic        valid,
    output logic        over_range,
    output logic        under_range
);

    logic [18:0] integrator1, integrator2;
    logic [18:0] integrator1_next, integrator2_next;
    logic [18:0] comb1, comb1_delay, integrator2_delay;
    logic [8:0]  phase;
    logic        primed;

    // saturated frames: a zero or a one seen so far in the current frame, and whether each of the
    // last two closed frames held no zero (full) or no one (empty)
    logic        seen_zero, seen_one;
    logic        frame_full, frame_empty;
    logic [1:0]  full_before, empty_before;

    // the current frame with this sample, judged at its last sample
    assign frame_full  = !seen_zero && bit_in;
    assign frame_empty = !seen_one && !bit_in;

    // integrate the bitstream, modulo 2^19
    assign integrator1_next = integrator1 + {18'd0, bit_in};
    assign integrator2_next = integrator2 + integrator1_next;

    // first comb, at the frame rate
    // The integrators wrap modulo 2^19. The combs undo the wrap, because no word exceeds 2^18.
    assign comb1 = integrator2_next - integrator2_delay;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1    <= '0;
            integrator2    <= '0;
            integrator2_delay <= '0;
            comb1_delay    <= '0;
            word           <= '0;
            phase          <= '0;
            primed         <= 1'b0;
            valid          <= 1'b0;
            seen_zero      <= 1'b0;
            seen_one       <= 1'b0;
            full_before    <= '0;
            empty_before   <= '0;
            over_range     <= 1'b0;
            under_range    <= 1'b0;
        end else begin
            integrator1 <= integrator1_next;
            integrator2 <= integrator2_next;
            phase       <= phase + 9'd1;
            valid       <= 1'b0;
            seen_zero   <= seen_zero || !bit_in;
            seen_one    <= seen_one || bit_in;

            // close a frame every 512 samples
            if (phase == 9'd511) begin
                integrator2_delay <= integrator2_next;
                comb1_delay    <= comb1;
                word           <= comb1 - comb1_delay;

                // The first frame after reset sees zeros ahead of the release, so its word is not marked valid.
                primed <= 1'b1;
                valid  <= primed;

                // the flags of the word that this frame closes, held with it; none before the first valid word
                over_range   <= primed && (frame_full || full_before != 2'b00);
                under_range  <= primed && (frame_empty || empty_before != 2'b00);
                full_before  <= {full_before[0], frame_full};
                empty_before <= {empty_before[0], frame_empty};
                seen_zero    <= 1'b0;
                seen_one     <= 1'b0;
            end
        end
    end

endmodule
