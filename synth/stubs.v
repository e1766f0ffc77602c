// ----------------------------------------------------------------------------
// stubs.v   Standard-cell stubs in the kit's SPICE pin order
// ----------------------------------------------------------------------------
// write_spice lists pins in the order given here, which must match the
// subcircuits of sg13g2_stdcell.spice. A cell missing here stops the
// netlist step instead of landing with its pins in Liberty order.

(* blackbox *) module sg13g2_inv_1 (output Y, input A, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_buf_1 (output X, input A, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_and2_1 (output X, input A, input B, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_and3_1 (output X, input A, input B, input C, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_and4_1 (output X, input A, input B, input C, input D, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_nand2_1 (output Y, input A, input B, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_nand2b_1 (output Y, input A_N, input B, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_nand3_1 (output Y, input A, input B, input C, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_nand3b_1 (output Y, input A_N, input B, input C, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_nand4_1 (output Y, input A, input B, input C, input D, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_nor2_1 (output Y, input A, input B, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_nor2b_1 (output Y, input A, input B_N, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_nor3_1 (output Y, input A, input B, input C, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_nor4_1 (output Y, input A, input B, input C, input D, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_or2_1 (output X, input A, input B, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_or3_1 (output X, input A, input B, input C, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_or4_1 (output X, input A, input B, input C, input D, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_xor2_1 (output X, input A, input B, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_xnor2_1 (output Y, input A, input B, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_a21o_1 (output X, input A1, input A2, input B1, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_a21oi_1 (output Y, input A1, input A2, input B1, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_a22oi_1 (output Y, input A1, input A2, input B1, input B2, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_o21ai_1 (output Y, input A1, input A2, input B1, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_mux2_1 (output X, input A0, input A1, input S, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_dfrbpq_1 (output Q, input CLK, input D, input RESET_B, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_tiehi (output L_HI, input VDD, input VSS);
endmodule
(* blackbox *) module sg13g2_tielo (output L_LO, input VDD, input VSS);
endmodule
