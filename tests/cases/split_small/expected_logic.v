// tiny without its output drivers
// ports: a clk q_a qb_a y_a y_b
module tiny_logic (a, clk, q_a, qb_a, y_a, y_b);
  input a;
  input clk;
  output q_a;
  output qb_a;
  output y_a;
  output y_b;
  wire n1 ;
  wire n3 ;
  wire \st[0] ;
  dff_1 \st[0]$_DFF_P_ ( . CLK ( clk ) , . D ( a ) , . Q ( \st[0] ) ) ;
  inv_1 u1 ( . A ( \st[0] ) , . Y ( n1 ) ) ;
  tiehi u2 ( . L_HI ( n3 ) ) ;
  assign q_a = \st[0] ;
  assign qb_a = n1 ;
  assign y_a = n1 ;
  assign y_b = n3 ;
endmodule
