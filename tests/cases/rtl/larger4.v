// The larger of two 4-bit operands
module larger4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire [3:0] y
);
    wire a_larger = a > b;

    assign y = a_larger ? a : b;
endmodule
