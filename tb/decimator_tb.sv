// Sinc2 decimator testbench

`timescale 1us / 1ps

module decimator_tb;

    localparam realtime HALF_PERIOD = 488.28125;
    localparam int FRAME = 512;
    localparam int TAPS = 2 * FRAME - 1;
    localparam int FULL_SCALE = FRAME * FRAME;
    localparam int SHOWN_PER_CASE = 8;
    localparam int SEED = 20211;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bit_in = 1'b0;

    `include "decimator_dut.svh"

    always #HALF_PERIOD clk = ~clk;

    // Reference model: the last 1023 bits with triangular weights, zeros before reset. The flags
    // look at the last three whole frames since reset, the two that the word spans and the one
    // before them: over range when one of them holds no zero, under range when one holds no one.
    localparam int KEPT = 3 * FRAME;
    bit history[KEPT];
    int newest;
    int samples;
    int expected_word;
    bit expected_valid;
    bit expected_over;
    bit expected_under;

    function automatic int weight(int age);
        return age < FRAME ? age + 1 : TAPS - age;
    endfunction

    function automatic void model_clear();
        foreach (history[age]) history[age] = 1'b0;
        newest = 0;
        samples = 0;
        expected_word = 0;
        expected_valid = 1'b0;
        expected_over = 1'b0;
        expected_under = 1'b0;
    endfunction

    // Ones in whole frame back (0 the newest) of the last three
    function automatic int frame_ones(int back);
        int ones;

        ones = 0;
        for (int age = back * FRAME; age < (back + 1) * FRAME; age++)
            ones += history[(newest + KEPT - age) % KEPT];
        return ones;
    endfunction

    function automatic void model_sample(bit value);
        int sum;
        int ones;

        newest = (newest + 1) % KEPT;
        history[newest] = value;
        samples++;
        expected_valid = 1'b0;
        if (samples % FRAME == 0) begin
            sum = 0;
            for (int age = 0; age < TAPS; age++)
                sum += weight(age) * history[(newest + KEPT - age) % KEPT];
            expected_word = sum;
            expected_valid = samples >= 2 * FRAME;
            expected_over = 1'b0;
            expected_under = 1'b0;
            for (int back = 0; back < 3 && (back + 1) * FRAME <= samples; back++) begin
                ones = frame_ones(back);
                expected_over |= expected_valid && ones == FRAME;
                expected_under |= expected_valid && ones == 0;
            end
        end
    endfunction

    // Bookkeeping of the running case
    string case_name;
    int failures = 0;
    int flag_failures = 0;
    int case_failures;
    int case_flag_failures;
    int case_over;
    int case_under;
    int case_samples;
    int case_words;
    int strobes;
    int strobe_at[$];

    task automatic fail(string what);
        failures++;
        case_failures++;
        if (case_failures <= SHOWN_PER_CASE)
            $display("  mismatch in %s at sample %0d after reset (%.3f ms): %s",
                     case_name, samples, $realtime / 1000.0, what);
    endtask

    task automatic fail_flag(string what);
        flag_failures++;
        case_flag_failures++;
        if (case_flag_failures <= SHOWN_PER_CASE)
            $display("  flag mismatch in %s at sample %0d after reset (%.3f ms): %s",
                     case_name, samples, $realtime / 1000.0, what);
    endtask

    task automatic check_outputs();
        logic [31:0] wide;

        wide = {13'd0, word};
        if (wide !== expected_word)
            fail($sformatf("word %0d, model %0d", word, expected_word));
        if (valid !== expected_valid)
            fail($sformatf("valid %b, model %b", valid, expected_valid));
        if (over_range !== expected_over)
            fail_flag($sformatf("over_range %b, model %b", over_range, expected_over));
        if (under_range !== expected_under)
            fail_flag($sformatf("under_range %b, model %b", under_range, expected_under));
        if (valid === 1'b1) begin
            strobes++;
            strobe_at.push_back(samples);
            case_over += over_range === 1'b1;
            case_under += under_range === 1'b1;
        end
    endtask

    // Drive one bit at the falling edge, then check after the rising edge
    task automatic step(bit value);
        bit_in = value;
        @(posedge clk);
        model_sample(value);
        case_samples++;
        if (samples % FRAME == 0) case_words++;
        @(negedge clk);
        check_outputs();
    endtask

    // Assert rst_n between edges and release it at a falling edge
    task automatic apply_reset(int cycles);
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        bit_in = 1'b1;
        model_clear();
        #0.001 check_outputs();
        repeat (cycles) begin
            @(negedge clk);
            check_outputs();
        end
        rst_n = 1'b1;
        strobe_at.delete();
    endtask

    task automatic begin_case(string name);
        case_name = name;
        case_failures = 0;
        case_flag_failures = 0;
        case_over = 0;
        case_under = 0;
        case_samples = 0;
        case_words = 0;
        strobes = 0;
        strobe_at.delete();
        apply_reset(3);
    endtask

    task automatic end_case();
        $display({"case %s: %0d samples, %0d words, %0d strobes (%0d over range, %0d under range), ",
                  "%0d mismatches, %0d flag mismatches"},
                 case_name, case_samples, case_words, strobes, case_over, case_under, case_failures,
                 case_flag_failures);
    endtask

    // Check a word against a known value once its frame has settled
    task automatic expect_near(int target, int tolerance, string what);
        logic [31:0] wide;

        wide = {13'd0, word};
        if (valid === 1'b1 && (wide > target + tolerance || wide + tolerance < target))
            fail($sformatf("%s word %0d, expected %0d within %0d", what, word, target, tolerance));
    endtask

    // First-order delta-sigma modulator with a density in thousandths
    int accumulator;

    function automatic bit modulate(int density);
        accumulator += density;
        if (accumulator >= 1000) begin
            accumulator -= 1000;
            return 1'b1;
        end
        return 1'b0;
    endfunction

    task automatic run_density(int density, int count);
        for (int index = 0; index < count; index++) begin
            step(modulate(density));
            if (samples >= 2 * FRAME)
                expect_near((density * FULL_SCALE + 500) / 1000, FRAME, $sformatf("density 0.%03d", density));
        end
    endtask

    task automatic expect_strobes(int first, int count);
        if (strobe_at.size() != count)
            fail($sformatf("%0d strobes, expected %0d", strobe_at.size(), count));
        foreach (strobe_at[index])
            if (strobe_at[index] != first + index * FRAME)
                fail($sformatf("strobe %0d at sample %0d, expected %0d", index, strobe_at[index], first + index * FRAME));
    endtask

    // Known answers for the flags: how many of the case's strobed words carry each
    task automatic expect_flags(int over, int under);
        if (case_over != over)
            fail_flag($sformatf("%0d words flagged over range, expected %0d", case_over, over));
        if (case_under != under)
            fail_flag($sformatf("%0d words flagged under range, expected %0d", case_under, under));
    endtask

    // Density 1 - 1/512 (or 1/512): one zero (or one) a frame at the given phase
    task automatic run_lone(bit lone, int phase, int frames);
        for (int index = 0; index < frames * FRAME; index++)
            step(index % FRAME == phase ? lone : !lone);
    endtask

    // In range as alternating bits, then saturated at level for two frames from the given phase of
    // frame 4, then in range again from the same phase. The in-range stream holds the level's
    // opposite at every odd sample, phase 511 among them, so the frames that the step cuts are
    // never saturated and only the whole frames between hold no opposite bit.
    task automatic run_excursion(bit level, int phase);
        for (int index = 0; index < 10 * FRAME; index++) begin
            if (index >= 4 * FRAME + phase && index < 6 * FRAME + phase)
                step(level);
            else
                step(index % 2 == 0 ? level : !level);
        end
    endtask

    // A case of six frames with one lone bit a frame: five words, none flagged
    task automatic lone_case(string name, bit lone, int phase);
        begin_case(name);
        run_lone(lone, phase, 6);
        expect_strobes(2 * FRAME, 5);
        expect_flags(0, 0);
        end_case();
    endtask

    // A case of one excursion to level from phase: nine words, flagged of them with level's flag
    task automatic excursion_case(string name, bit level, int phase, int flagged);
        begin_case(name);
        run_excursion(level, phase);
        expect_strobes(2 * FRAME, 9);
        if (level) expect_flags(flagged, 0);
        else expect_flags(0, flagged);
        end_case();
    endtask

    int seed;

    function automatic bit random_bit();
        return 1'($random(seed));
    endfunction

    initial begin
        model_clear();

        // all zeros
        begin_case("all_zeros");
        repeat (4 * FRAME) begin
            step(1'b0);
            if (word !== 19'd0) fail($sformatf("word %0d, expected 0", word));
        end
        expect_strobes(2 * FRAME, 3);
        expect_flags(0, 3);
        end_case();

        // all ones, the largest word
        begin_case("all_ones");
        repeat (5 * FRAME) begin
            step(1'b1);
            if (samples == FRAME && word !== 19'(FRAME * (FRAME + 1) / 2))
                fail($sformatf("first word %0d, expected %0d", word, FRAME * (FRAME + 1) / 2));
            expect_near(FULL_SCALE, 0, "full-scale");
        end
        expect_strobes(2 * FRAME, 4);
        expect_flags(4, 0);
        end_case();

        // constant density of 0.3
        begin_case("density_0.3");
        accumulator = 0;
        run_density(300, 6 * FRAME);
        expect_strobes(2 * FRAME, 5);
        expect_flags(0, 0);
        end_case();

        // one zero (or one) a frame, at the first and at the last phase: never flagged
        lone_case("lone_zero_phase_0", 1'b0, 0);
        lone_case("lone_zero_phase_511", 1'b0, FRAME - 1);
        lone_case("lone_one_phase_0", 1'b1, 0);
        lone_case("lone_one_phase_511", 1'b1, FRAME - 1);

        // steps into and out of range at phases 0, 256 and 511 of a frame: from phase 0 frames 4
        // and 5 are saturated and words 4 to 7 flagged; from 256 or 511 frame 5 alone and words 5 to 7
        excursion_case("over_from_phase_0", 1'b1, 0, 4);
        excursion_case("over_from_phase_256", 1'b1, FRAME / 2, 3);
        excursion_case("over_from_phase_511", 1'b1, FRAME - 1, 3);
        excursion_case("under_from_phase_0", 1'b0, 0, 4);
        excursion_case("under_from_phase_256", 1'b0, FRAME / 2, 3);
        excursion_case("under_from_phase_511", 1'b0, FRAME - 1, 3);

        // reset inside an out-of-range stretch: the one word ahead of it is flagged; after it no
        // flag until the first word, then frames 0 to 2 saturated flag words 1 to 4, and words 5
        // and 6 are clear, so five flagged words in all
        begin_case("reset_out_of_range");
        repeat (2 * FRAME + 300) step(1'b1);
        if (over_range !== 1'b1) fail_flag("no over-range flag ahead of the reset");
        apply_reset(2);
        if (over_range !== 1'b0) fail_flag("over-range flag held through reset");
        repeat (3 * FRAME) step(1'b1);
        for (int index = 0; index < 4 * FRAME; index++) step(index % 2 == 0);
        expect_strobes(2 * FRAME, 6);
        expect_flags(5, 0);
        end_case();

        // density step from 0.2 to 0.7 in the middle of a frame
        begin_case("density_step");
        accumulator = 0;
        run_density(200, 4 * FRAME + FRAME / 2);
        for (int index = 0; index < 5 * FRAME + FRAME / 2; index++) begin
            step(modulate(700));
            if (index >= 2 * FRAME)
                expect_near((700 * FULL_SCALE + 500) / 1000, FRAME, "density 0.700");
        end
        expect_strobes(2 * FRAME, 9);
        end_case();

        // first frame after reset, density 0.5 as alternating bits
        begin_case("first_frame");
        for (int index = 0; index < 6 * FRAME; index++) begin
            step(index % 2 == 0);
            if (samples < 2 * FRAME && valid !== 1'b0)
                fail("valid high within the first two frames");
            if (samples == FRAME && word !== 19'd65792)
                fail($sformatf("unsettled first word %0d, expected 65792", word));
            if (samples == 2 * FRAME + 1 && valid !== 1'b0)
                fail("strobe wider than one cycle");
            expect_near(FULL_SCALE / 2, 0, "density 0.5");
        end
        expect_strobes(2 * FRAME, 5);
        end_case();

        // seeded pseudo-random stream
        begin_case("random");
        seed = SEED;
        repeat (16 * FRAME) step(random_bit());
        expect_strobes(2 * FRAME, 15);
        end_case();

        // reset in the middle of a frame, then during a strobe
        begin_case("reset_mid_run");
        seed = SEED + 1;
        repeat (2 * FRAME + 300) step(random_bit());
        if (word === 19'd0) fail("no word held ahead of the reset");
        apply_reset(2);
        repeat (3 * FRAME) step(random_bit());
        expect_strobes(2 * FRAME, 2);
        apply_reset(1);
        repeat (4 * FRAME) step(random_bit());
        expect_strobes(2 * FRAME, 3);
        end_case();

        $display("failures = %0d", failures);
        $display("flag_failures = %0d", flag_failures);
        $finish(0);
    end

endmodule
