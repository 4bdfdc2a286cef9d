module fes_ctrl (clk, pd, tstb, rst, shrt, chen, busy);
 input clk;
 input pd;
 input tstb;
 output rst;
 output shrt;
 output chen;
 output busy;

 wire \state[0] ;
 wire \state[1] ;
 wire \state[2] ;
 wire \state_next[0] ;
 wire \state_next[1] ;
 wire \state_next[2] ;
 wire \count[0] ;
 wire \count_next[0] ;
 wire net26;

 sg13g2_nand2_1 _50_ (.A(\state[0] ),
    .B(\state[1] ),
    .Y(\state_next[2] ));
 sg13g2_dfrbpq_1 \count[0]$_DFF_PP0_  (.RESET_B(net26),
    .D(\count_next[0] ),
    .Q(\count[0] ),
    .CLK(clk));
 sg13g2_dfrbpq_1 \state[2]$_DFF_PP0_  (.RESET_B(net26),
    .D(\state_next[2] ),
    .Q(\state[2] ),
    .CLK(clk));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PP0_  (.RESET_B(net26),
    .D(\state_next[0] ),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_dfrbp_1 \state[1]$_DFF_PP1_  (.RESET_B(net26),
    .D(\state_next[1] ),
    .Q(\state[1] ),
    .Q_N(),
    .CLK(clk));
endmodule
