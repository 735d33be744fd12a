// modules for the port reader
module unit_nand2_1 (Y, A, B);
	output Y;
	// input C;
	input A, /* first */ B;
	nand (Y, A, B);
endmodule

module unit_unlisted_1 (Y, A);
	output Y;
	input A, B;
endmodule

module unit_inout_1 (Y, A);
	output Y;
	inout A;
endmodule

module unit_bus_1 (Y, A);
	output Y;
	input [1:0] A;
endmodule

module unit_noout_1 (A);
	input A;
endmodule
