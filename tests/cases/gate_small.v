// gate_spice test netlist

module small(a, \y[1] , b, \y[2] , z);
  input a;
  wire a;
  input b;
  wire b;
  output \y[1] ;
  wire \y[1] ;
  output \y[2] ;
  wire \y[2] ;
  output [1:0] z;
  wire [1:0] z;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(\y[2] )
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sky130_fd_sc_hd__buf_1 _3_ (
    .A(_0_),
    .X(\y[1] )
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(b),
    .Y(z[1])
  );
  sky130_fd_sc_hd__buf_1 _5_ (
    .A(1'b0),
    .X(z[0])
  );
endmodule
