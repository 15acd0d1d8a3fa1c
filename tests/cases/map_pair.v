// Two outputs of three inputs, a small case for the mapping checks.
module pair (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y,
    output wire z
);
    assign y = (a & b) | c;
    assign z = ~a;
endmodule
