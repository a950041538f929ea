module seq (busy,
    clk,
    code,
    phi,
    rst_n,
    start);
 output busy;
 input clk;
 output [1:0] code;
 output phi;
 input rst_n;
 input start;

 wire _0_;
 wire _1_;
 wire net1;
 wire net2;
 wire \code_q[1] ;
 wire clknet_0_clk;

 // busy straight from Q, phi through the flow's output buffer and a hold delay cell
 sg13g2_dfrbpq_1 \busy$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(start),
    .Q(busy),
    .RESET_B(rst_n));
 sg13g2_dfrbp_1 _2_ (.CLK(clknet_0_clk),
    .D(_0_),
    .Q(net1),
    .Q_N(_1_),
    .RESET_B(rst_n));
 sg13g2_dlygate4sd3_1 hold1 (.A(net1),
    .X(net2));
 sg13g2_buf_2 output1 (.A(net2),
    .X(phi));
 sg13g2_antennanp ANTENNA_1 (.A(net1));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_inv_1 _3_ (.A(_1_)
    .Y(_0_));

 // the code bits: one from Q_N, one by way of an assign
 sg13g2_dfrbp_1 _4_ (.CLK(clknet_0_clk),
    .D(start),
    .Q(\code_q[1] ),
    .Q_N(code[0]),
    .RESET_B(rst_n));
