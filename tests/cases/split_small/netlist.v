// Small gate netlist for the driver split
module tiny (a,
    clk,
    q,
    qb,
    y);
 input a;
 input clk;
 output q;
 output qb;
 output y;

 wire n1;
 wire n3;
 wire \st[0] ;

 dff_1 \st[0]$_DFF_P_  (.CLK(clk),
    .D(a),
    .Q(\st[0] ));
 inv_1 u1 (.A(\st[0] ),
    .Y(n1));
 tiehi u2 (.L_HI(n3));
 buf_1 out_q (.A(\st[0] ),
    .X(q));
 buf_1 out_qb (.A(n1),
    .X(qb));
 or2_1 out_y (.A(n1),
    .B(n3),
    .X(y));
endmodule
