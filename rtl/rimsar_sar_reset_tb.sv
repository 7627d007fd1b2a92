// rimsar SAR reset test

`timescale 1ns / 1ps

module rimsar_sar_reset_tb;

  localparam real PERIOD_NS = 62.5;
  localparam int CONVERSIONS = 6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       q = 1'b0;
  logic       qb = 1'b1;
  wire        smp;
  wire        top;
  wire        vc;
  wire        cmp_en;
  wire  [9:1] bs;
  wire  [9:1] up;
  wire  [9:1] dn;
  wire  [9:0] data;
  wire        valid;

  // The routed netlist keeps the vector ports, so one instance serves both views.
  rimsar_sar dut (
      .clk   (clk),
      .rst_n (rst_n),
      .q     (q),
      .qb    (qb),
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

  int     unknown = 0;
  int     edges = 0;
  logic   released = 1'b0;
  integer seed = 433;

  // Check every output bit for x and z
  // Test by reduction, because Icarus's $isunknown was seen to report known
  // concatenations as unknown.
  task automatic check(input string name, input logic [9:0] value, input string bits);
    string edge_name;
    if (^value === 1'bx) begin
      unknown++;
      if (clk) edge_name = "falling";
      else edge_name = "rising";
      $display("UNKNOWN %s edge %0d at %0t ps: %s is %s", edge_name, edges, $time, name, bits);
    end
  endtask

  task automatic check_outputs();
    edges++;
    check("smp", 10'(smp), $sformatf("%b", smp));
    check("top", 10'(top), $sformatf("%b", top));
    check("vc", 10'(vc), $sformatf("%b", vc));
    check("cmp_en", 10'(cmp_en), $sformatf("%b", cmp_en));
    check("bs", 10'(bs), $sformatf("%b", bs));
    check("up", 10'(up), $sformatf("%b", up));
    check("dn", 10'(dn), $sformatf("%b", dn));
    check("data", data, $sformatf("%b", data));
    check("valid", 10'(valid), $sformatf("%b", valid));
  endtask

  // Clock, and check 1 ns before every edge once reset is released
  // The values just before an edge are those that the edge acts on, and they are
  // settled even with the cells' unit delays.
  initial begin
    forever begin
      #(PERIOD_NS / 2 - 1.0);
      if (released) check_outputs();
      #1.0 clk = ~clk;
    end
  end

  // Drive known decisions 10 ns after each rising edge
  always @(posedge clk) begin
    logic decision;
    decision = $random(seed) & 1;
    q  <= #10 decision;
    qb <= #10 !decision;
  end

  initial begin
    $display("logic_reset: reset for 3 cycles, then %0d conversions", CONVERSIONS);
    repeat (3) @(negedge clk);
    #7 rst_n = 1'b1;
    released = 1'b1;

    // Pulse reset in the middle of the third conversion
    repeat (2 * 16 + 9) @(posedge clk);
    #20 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    $display("logic_reset: reset pulsed in cycle 9 of the third conversion");

    repeat ((CONVERSIONS - 2) * 16) @(posedge clk);
    #(PERIOD_NS / 2);
    $display("logic_reset: %0d edges checked, %0d unknown outputs", edges, unknown);
    $finish(0);
  end

endmodule
