// rimsar SAR co-simulation wrapper

`timescale 1ns / 1ps

module rimsar_sar_cosim (
    input  logic [3:0]  din,
    output logic [41:0] dout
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

  assign dout = {smp, top, vc, cmp_en, bs, up, dn, data, valid};

endmodule
