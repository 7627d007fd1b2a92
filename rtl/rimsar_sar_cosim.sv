// rimsar SAR co-simulation wrapper

`timescale 1ns / 100ps

// The Icarus shim of d_cosim passes at most 32 bits a port, so the outputs
// are two vectors. ngspice joins them in port order, most significant bit
// first: the deck lists {ctl, res} as one bracket of 42 nodes.
module rimsar_sar_cosim (
    input  wire [3:0]  din,
    output wire [30:0] ctl,
    output wire [10:0] res
);

  logic       smp;
  logic       top;
  logic       vc;
  logic       cmp_en;
  logic [9:1] bs;
  logic [9:1] up;
  logic [9:1] dn;
  logic [9:0] data;
  logic       valid;

  rimsar_sar sar (
      .clk   (din[3]),
      .rst_n (din[2]),
      .q     (din[1]),
      .qb    (din[0]),
      .smp   (smp),
      .top   (top),
      .vc    (vc),
      .cmp_en(cmp_en),
      .bs    (bs),
      .up    (up),
      .dn    (dn),
      .data  (data),
      .valid (valid)
  );

  assign ctl = {smp, top, vc, cmp_en, bs, up, dn};
  assign res = {data, valid};

endmodule
