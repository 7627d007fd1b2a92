// rimsar SAR register and sequencer

module rimsar_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    input  logic       qb,
    output logic       smp,
    output logic       top,
    output logic       vc,
    output logic       cmp_en,
    output logic [9:1] bs,
    output logic [9:1] up,
    output logic [9:1] dn,
    output logic [9:0] data,
    output logic       valid
);

  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic [9:0] result;

  assign next_cycle = cycle + 4'd1;

  // Count cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= 4'd0;
    else        cycle <= next_cycle;
  end

  // Set rising-edge controls
  // Each register takes the level of the cycle that its edge starts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      top <= 1'b1;
      vc  <= 1'b0;
      bs  <= '1;
    end else begin
      top <= next_cycle < 4'd4;
      vc  <= next_cycle >= 4'd5;
      for (int i = 1; i <= 9; i++) bs[i] <= next_cycle < 4'(15 - i);
    end
  end

  // Set falling-edge controls
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      smp    <= 1'b0;
      cmp_en <= 1'b0;
    end else begin
      smp    <= cycle < 4'd4;
      cmp_en <= cycle >= 4'd5 && cycle < 4'd15;
    end
  end

  // Move decided bits
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up <= '0;
      dn <= '0;
    end else if (cycle == 4'd15) begin
      up <= '0;
      dn <= '0;
    end else begin
      for (int i = 1; i <= 9; i++) begin
        if (cycle == 4'(15 - i)) begin
          up[i] <= q;
          dn[i] <= !q;
        end
      end
    end
  end

  // Capture decisions
  // No reset is needed: every bit is written before the first load of data.
  always_ff @(negedge clk) begin
    for (int i = 0; i <= 9; i++) begin
      if (cycle == 4'(15 - i)) result[i] <= q;
    end
  end

  // Publish the result
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= cycle == 4'd15;
      if (cycle == 4'd15) data <= result;
    end
  end

endmodule
