module tiny (clk,
    d,
    q,
    rst_n);
 input clk;
 input d;
 output q;
 input rst_n;

 wire \data[0] ;
 wire net1;
 wire [1:0] spare;

 sg13g2_buf_1 input1 (.A(d),
    .X(\data[0] ));
 sg13g2_dfrbpq_1 \q$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\data[0] ),
    .Q(net1),
    .CLK(clk));
 sg13g2_inv_1 _1_ (.Y(spare[0]),
    .A(net1));
 sg13g2_inv_1 _2_ (.Y(q),
    .A(spare[0]));
 sg13g2_nand2_1 _3_ (.Y(spare[1]),
    .A(1'b1),
    .B(1'b0));
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_decap_4 FILLER_0_2 ();
endmodule
