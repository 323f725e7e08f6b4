// Mapping design of the inversion set

// Instantiate each cell by its kit name, so that hierarchy -check stops on a
// library that lacks one, even where the mapped logic would not use it.
module gust_cells_inversion (
    input  [2:0] pins,
    output       inv_2,
    output       nand3b_1
);

    sg13g2_inv_2 inverter (.A(pins[0]), .Y(inv_2));
    sg13g2_nand3b_1 three_input_nand (.A_N(pins[0]), .B(pins[1]), .C(pins[2]), .Y(nand3b_1));

endmodule

module gust_map_inversion (
    input  [3:0] a,
    input  [3:0] b,
    input  [3:0] data,
    input  [1:0] select,
    input  [2:0] pins,
    output [4:0] results,
    output [1:0] cells
);

    gust_logic functions (
        .a(a), .b(b), .data(data), .select(select),
        .less(results[0]), .equal(results[1]), .chosen(results[2]),
        .parity(results[3]), .majority(results[4])
    );

    gust_cells_inversion kit_cells (
        .pins(pins),
        .inv_2(cells[0]), .nand3b_1(cells[1])
    );

endmodule
