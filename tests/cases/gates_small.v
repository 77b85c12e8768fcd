module toy (clk,
    a,
    b,
    y);
 input clk;
 input a;
 input b;
 output y;

 wire _0_;
 wire \q[1] ;
 wire rst_n;

 (* keep = 1 *)
 sg13g2_a21oi_1 _5_ (.B1(\q[1] ),
    .A2(b),
    .Y(_0_),
    .A1(a));
 sg13g2_inv_1 \out$buf  (.Y(y),
    .A(_0_));
 // fillers carry no devices
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_dfrbpq_1 \q[1]$_DFF_NN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(\q[1] ),
    .CLK(clk));
 sg13g2_inv_1 tie (.Y(rst_n),
    .A(y));
endmodule
