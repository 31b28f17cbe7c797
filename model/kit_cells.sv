// Functional views of the kit cells that bb_ctrl_logic instantiates. The kit's own Verilog takes
// the flop's clock, data and reset through the delayed nets of $setuphold, which Verilator leaves
// undriven, so its flop never changes state there.

module sg13g2_inv_4 (output logic Y, input logic A);
    assign Y = !A;
endmodule

module sg13g2_nand2_1 (output logic Y, input logic A, input logic B);
    assign Y = !(A && B);
endmodule

module sg13g2_nor2_1 (output logic Y, input logic A, input logic B);
    assign Y = !(A || B);
endmodule

module sg13g2_o21ai_1 (output logic Y, input logic A1, input logic A2, input logic B1);
    assign Y = !((A1 || A2) && B1);
endmodule

module sg13g2_dfrbp_1 (output logic Q, output logic Q_N, input logic CLK, input logic D, input logic RESET_B);
    always_ff @(posedge CLK or negedge RESET_B)
        if (!RESET_B) Q <= 1'b0;
        else Q <= D;
    assign Q_N = !Q;
endmodule
