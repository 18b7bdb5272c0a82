// The decimator under test and its outputs, shared by the decimator's testbenches, which declare
// clk, rst_n and bit_in themselves

logic [18:0] word;
logic        valid;
logic        over_range;
logic        under_range;

decimator dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .bit_in     (bit_in),
    .word       (word),
    .valid      (valid),
    .over_range (over_range),
    .under_range(under_range)
);
