module jamgm_seq (clk,
    en,
    hold,
    ready);
 input clk;
 input en;
 output hold;
 output ready;

 wire clk_enabled;
 wire gated_clk;
 wire \count[0] ;
 wire net1;

 sg13g2_and2_1 u_clk_enable (.A(net1),
    .B(clk),
    .X(clk_enabled));
 sg13g2_and2_1 u_clk_stop (.A(hold),
    .B(clk_enabled),
    .X(gated_clk));
 sg13g2_buf_1 input1 (.A(en),
    .X(net1));
 sg13g2_dfrbp_1 \count[0]$_DFFE_PN0P_  (.RESET_B(net1),
    .D(\count[0] ),
    .Q(\count[0] ),
    .Q_N(),
    .CLK(gated_clk));
 sg13g2_inv_1 _1_ (.A(\count[0] ),
    .Y(hold));
 sg13g2_buf_1 output2 (.A(\count[0] ),
    .X(ready));
endmodule
