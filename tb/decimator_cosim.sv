// Decimator inside the transistor loop
`timescale 1ns / 1ps

module decimator_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic bit_in,
    input  logic retimed,
    output logic valid
);

    logic [18:0] word;
    integer      record;

    // the flags are left open: the loop's run stays in range, and its log holds the words
    decimator decimator (
        .clk        (clk),
        .rst_n      (rst_n),
        .bit_in     (bit_in),
        .word       (word),
        .valid      (valid),
        .over_range (),
        .under_range()
    );

    initial record = $fopen("long_run.log", "w");

    // log every sampling edge
    // Each line holds the retimer's bit from the 3.3 V domain, the shifted bit, the phase before the
    // edge and the outputs that the previous edges left.
    always @(posedge clk) begin
        $fdisplay(record, "%0t %b %b %b %0d %b %0d", $time, rst_n, retimed, bit_in, decimator.phase, valid, word);
        $fflush(record);
    end

endmodule
