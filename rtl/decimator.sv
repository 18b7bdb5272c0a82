// Sinc2 decimator by 512

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [18:0] word,
    output logic        valid
);

    logic [18:0] integrator1, integrator2;
    logic [18:0] integrator1_next, integrator2_next;
    logic [18:0] comb1, comb1_delay, integrator2_delay;
    logic [8:0]  phase;
    logic        primed;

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
        end else begin
            integrator1 <= integrator1_next;
            integrator2 <= integrator2_next;
            phase       <= phase + 9'd1;
            valid       <= 1'b0;

            // close a frame every 512 samples
            if (phase == 9'd511) begin
                integrator2_delay <= integrator2_next;
                comb1_delay    <= comb1;
                word           <= comb1 - comb1_delay;

                // The first frame after reset sees zeros ahead of the release, so its word is not flagged.
                primed <= 1'b1;
                valid  <= primed;
            end
        end
    end

endmodule
