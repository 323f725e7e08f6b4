// Mapping design of the ci set

// Instantiate each cell by its kit name, so that hierarchy -check stops on a
// library that lacks one, even where the mapped logic would not use it.
module gust_cells_ci (
    input  [4:0] pins,
    output       inv_2,
    output       buf_8,
    output       nand3b_1,
    output       a221oi_1,
    output       mux2_1,
    output       xnor2_1
);

    sg13g2_inv_2 inverter (.A(pins[0]), .Y(inv_2));
    sg13g2_buf_8 buffer (.A(pins[0]), .X(buf_8));
    sg13g2_nand3b_1 three_input_nand (.A_N(pins[0]), .B(pins[1]), .C(pins[2]), .Y(nand3b_1));
    sg13g2_a221oi_1 and_or_invert (
        .A1(pins[0]), .A2(pins[1]), .B1(pins[2]), .B2(pins[3]), .C1(pins[4]), .Y(a221oi_1)
    );
    sg13g2_mux2_1 multiplexer (.A0(pins[0]), .A1(pins[1]), .S(pins[2]), .X(mux2_1));
    sg13g2_xnor2_1 equivalence (.A(pins[0]), .B(pins[1]), .Y(xnor2_1));

endmodule

module gust_map_ci (
    input  [3:0] a,
    input  [3:0] b,
    input  [3:0] data,
    input  [1:0] select,
    input  [4:0] pins,
    output [4:0] results,
    output [5:0] cells
);

    gust_logic functions (
        .a(a), .b(b), .data(data), .select(select),
        .less(results[0]), .equal(results[1]), .chosen(results[2]),
        .parity(results[3]), .majority(results[4])
    );

    gust_cells_ci kit_cells (
        .pins(pins),
        .inv_2(cells[0]), .buf_8(cells[1]), .nand3b_1(cells[2]),
        .a221oi_1(cells[3]), .mux2_1(cells[4]), .xnor2_1(cells[5])
    );

endmodule
