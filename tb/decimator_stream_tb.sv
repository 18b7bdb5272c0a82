// Sinc2 decimator on a bitstream from a file, for the comparison with the model
//
// +bits=PATH names a file of one bit a line, the first bit the first after reset. At every valid
// strobe the bench prints "word W over O under U"; at the end "bits = N" and "words = N".

`timescale 1us / 1ps

module decimator_stream_tb;

    localparam realtime HALF_PERIOD = 488.28125;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bit_in = 1'b0;

    `include "decimator_dut.svh"

    always #HALF_PERIOD clk = ~clk;

    string path;
    int    file;
    integer value;
    int    count = 0;
    int    words = 0;

    initial begin
        if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits=PATH given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // release reset at a falling edge, then drive one bit a cycle at the falling edges
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        while ($fscanf(file, "%d\n", value) == 1) begin
            if ($isunknown(value) || (value != 0 && value != 1))
                $fatal(1, "line %0d of %s is not a bit", count + 1, path);
            bit_in = value[0];
            @(posedge clk);
            count++;
            @(negedge clk);
            if (valid === 1'b1) begin
                words++;
                $display("word %0d over %b under %b", word, over_range, under_range);
            end
        end
        if (!$feof(file)) $fatal(1, "line %0d of %s is not a number", count + 1, path);
        $display("bits = %0d", count);
        $display("words = %0d", words);
        $finish(0);
    end

endmodule
