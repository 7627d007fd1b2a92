// gate_spice test netlist, cell missing from the kit

module small(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_99 _1_ (
    .A(a),
    .Y(y)
  );
endmodule
