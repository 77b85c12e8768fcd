// pin directions for the gate-netlist tests, with the kit's banner comments
//*****************************************************************
module sg13g2_inv_1 (A, Y);
	input A;
	output Y;
endmodule

//*****************************************************************
//   module name      : sg13g2_a21oi_1
//*****************************************************************
module sg13g2_a21oi_1 (Y, A1, A2, B1);
	output Y;
	input A1, A2, B1;
endmodule

module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
endmodule

module sg13g2_dlhq_1 (Q, D, GATE);
	output Q;
	input D, GATE;
	bufif1 (Q, D, 1'b0); /* always inactive */
endmodule

module sg13g2_fill_1 ();
endmodule
