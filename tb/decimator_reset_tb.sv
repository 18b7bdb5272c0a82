// Sinc2 decimator reset test

`timescale 1us / 1ps

module decimator_reset_tb;

    localparam realtime HALF_PERIOD = 488.28125;
    localparam realtime SETTLE = 0.001;
    localparam int FRAME = 512;
    localparam int SEED = 7411;
    localparam int OUTPUT_BITS = 22;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bit_in = 1'bx;
    bit          running = 1'b0;

    `include "decimator_dut.svh"

    always begin
        #HALF_PERIOD;
        if (running) clk = ~clk;
    end

    int unknowns = 0;
    int phase_unknowns;
    int phase_samples;
    int seed = SEED;

    function automatic bit random_bit();
        return 1'($random(seed));
    endfunction

    function automatic int unknown_bits();
        int count;
        logic [OUTPUT_BITS-1:0] outputs;

        count = 0;
        outputs = {over_range, under_range, valid, word};
        foreach (outputs[index])
            if ($isunknown(outputs[index])) count++;
        return count;
    endfunction

    task automatic sample(string where);
        int count;

        count = unknown_bits();
        unknowns += count;
        phase_unknowns += count;
        phase_samples++;
        if (count > 0 && phase_unknowns == count)
            $display("  unknown output %s at %.3f ms: word %b, valid %b, over_range %b, under_range %b",
                     where, $realtime / 1000.0, word, valid, over_range, under_range);
    endtask

    task automatic begin_phase();
        phase_unknowns = 0;
        phase_samples = 0;
    endtask

    task automatic end_phase(string name);
        $display("phase %s: %0d samples, %0d unknown bits", name, phase_samples, phase_unknowns);
    endtask

    // Sample the outputs just after each of the next edges
    task automatic sample_edges(int edges, string where, bit drive);
        repeat (edges) begin
            @(clk);
            #SETTLE sample(where);
            if (drive && clk == 1'b0) bit_in = random_bit();
        end
    endtask

    initial begin
        // Make sure the test can see a missing reset
        #(HALF_PERIOD / 4);
        if (unknown_bits() != OUTPUT_BITS)
            $fatal(1, "the outputs are known before reset, so this test cannot see a missing reset");
        $display("power-up: all %0d output bits unknown before reset", OUTPUT_BITS);

        // Assert rst_n with the clock stopped
        begin_phase();
        rst_n = 1'b0;
        #SETTLE sample("on assertion");
        #(HALF_PERIOD) sample("in reset, clock stopped");
        end_phase("assertion");

        // Hold reset with the clock running and the bit unknown
        begin_phase();
        running = 1'b1;
        sample_edges(16, "in reset, clock running", 1'b0);
        end_phase("reset_clocked");

        // Release at a falling edge and run several frames
        begin_phase();
        bit_in = random_bit();
        rst_n = 1'b1;
        sample_edges(2 * 4 * FRAME, "after release", 1'b1);
        end_phase("after_release");

        // Assert again in the middle of a frame
        begin_phase();
        sample_edges(2 * 100 + 1, "before the second assertion", 1'b1);
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        bit_in = 1'bx;
        #SETTLE sample("on the second assertion");
        sample_edges(6, "in the second reset", 1'b0);
        end_phase("second_assertion");

        // Release again and run several frames
        begin_phase();
        @(negedge clk);
        bit_in = random_bit();
        rst_n = 1'b1;
        sample_edges(2 * 3 * FRAME, "after the second release", 1'b1);
        end_phase("second_release");

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
