// Mapping logic

module gust_logic (
    input  [3:0] a,
    input  [3:0] b,
    input  [3:0] data,
    input  [1:0] select,
    output       less,
    output       equal,
    output       chosen,
    output       parity,
    output       majority
);

    // compare two unsigned words
    assign less  = a < b;
    assign equal = a == b;

    // pick one data bit
    assign chosen = data[select];

    // odd parity of the data word
    assign parity = ^data;

    // majority of the low bits
    assign majority = (a[0] & b[0]) | (a[0] & data[0]) | (b[0] & data[0]);

endmodule
