// Gate map onto the kit cells

// Unused inputs of a cell are tied to their non-controlling level, so that
// each gate takes one cell. The library has no tie cell, so the ties stay
// constants in the netlist.

(* techmap_celltype = "$_NOT_" *)
module gust_not (input A, output Y);
    sg13g2_inv_2 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

(* techmap_celltype = "$_NAND_" *)
module gust_nand (input A, input B, output Y);
    sg13g2_nand3b_1 _TECHMAP_REPLACE_ (.A_N(1'b0), .B(A), .C(B), .Y(Y));
endmodule

(* techmap_celltype = "$_XNOR_" *)
module gust_xnor (input A, input B, output Y);
    sg13g2_xnor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

(* techmap_celltype = "$_MUX_" *)
module gust_mux (input A, input B, input S, output Y);
    sg13g2_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

(* techmap_celltype = "$_AOI3_" *)
module gust_and_or_invert (input A, input B, input C, output Y);
    sg13g2_a221oi_1 _TECHMAP_REPLACE_ (
        .A1(A), .A2(B), .B1(1'b0), .B2(1'b0), .C1(C), .Y(Y)
    );
endmodule
