// Four-bit magnitude comparator of two unsigned words.
module small (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       equal,
    output wire       less,
    output wire       greater
);
    assign equal   = a == b;
    assign less    = a < b;
    assign greater = a > b;
endmodule
