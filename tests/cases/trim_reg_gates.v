module trim_reg (b0, b1, b2, b3, b4, b5, clk, load, q, reset_n, rng, serial_in, serial_out);
 output b0;
 output b1;
 output b2;
 output b3;
 output b4;
 output b5;
 input clk;
 input load;
 output q;
 input reset_n;
 output rng;
 input serial_in;
 output serial_out;

 wire _00_;
 wire _01_;
 wire \shift[0] ;
 wire net1;

 // flop with its pins listed out of the library's order
 sg13g2_dfrbpq_1 \shift[0]$_DFFE_PN0N_  (.RESET_B(reset_n),
    .D(serial_in),
    .Q(\shift[0] ),
    .CLK(clk));
 sg13g2_inv_1 _10_ (.A(\shift[0] ),
    .Y(_00_));
 sg13g2_inv_1 _11_ (.A(_00_),
    .Y(net1));
 sg13g2_dfrbp_1 _12_ (.CLK(clk), .D(net1), .RESET_B(reset_n), .Q(serial_out), .Q_N());
 assign b0 = net1;
 assign _01_ = 1'b0;
 sg13g2_inv_1 _13_ (.A(_01_), .Y(b4));
 sg13g2_tielo _14_ (.L_LO(b1));
 sg13g2_tielo _15_ (.L_LO(b2));
 sg13g2_tielo _16_ (.L_LO(b3));
 sg13g2_tiehi _17_ (.L_HI(b5));
 sg13g2_tielo _18_ (.L_LO(rng));
 sg13g2_tielo _19_ (.L_LO(q));
endmodule
