// rimsar SAR logic testbench

`timescale 1ns / 1ps

module rimsar_sar_tb;

  localparam real PERIOD_NS = 62.5;
  localparam real DECISION_NS = 10.0;
  parameter int RANDOM_CONVERSIONS = 300;
  localparam int SEED = 1021;
  localparam real FULL_SCALE_LSB = 512.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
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

  always #(PERIOD_NS / 2) clk = ~clk;

  int failures = 0;
  int checked = 0;
  integer seed = SEED;

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s", text);
  endtask

  // Reference model
  function automatic int ideal_code(input real input_lsb);
    int code;
    code = $rtoi($floor(input_lsb + FULL_SCALE_LSB));
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  // Analog side
  // Levels are differential and in LSB. A group of capacitors that leaves the bus
  // for vrefp on the p side (up) sits at +512 LSB, and at -512 LSB for dn. Group 0
  // is the dummy unit, which stays on the bus.
  real  input_lsb = -200.3;
  real  bus_lsb = 0.0;
  real  bottom_lsb[0:9];
  real  sampled_lsb[0:9];
  real  residue_lsb = 0.0;
  logic top_was_closed = 1'b1;
  logic dac_fault = 1'b0;
  logic armed = 1'b0;
  string case_label = "reset";

  function automatic real units(input int group);
    return group == 0 ? 1.0 : 2.0 ** (group - 1);
  endfunction

  task automatic dac_failure(input string text);
    if (armed && !dac_fault) fail({case_label, ": ", text});
    dac_fault = 1'b1;
  endtask

  task automatic settle();
    real sum;

    // Drive the bus
    if (^{smp, vc} === 1'bx) dac_failure("input or vcm switch control unknown");
    if (smp && vc) dac_failure("input and vcm switches closed together");
    if (smp) bus_lsb = input_lsb;
    else if (vc) bus_lsb = 0.0;

    // Drive the bottom plates
    bottom_lsb[0] = bus_lsb;
    for (int group = 1; group <= 9; group++) begin
      if (^{bs[group], up[group], dn[group]} === 1'bx)
        dac_failure($sformatf("bit %0d switch control unknown", group));
      if (bs[group] + up[group] + dn[group] > 1)
        dac_failure($sformatf("bit %0d switches closed together", group));
      if (bs[group]) bottom_lsb[group] = bus_lsb;
      else if (up[group]) bottom_lsb[group] = FULL_SCALE_LSB;
      else if (dn[group]) bottom_lsb[group] = -FULL_SCALE_LSB;
    end

    // Follow the bottom plates while the top switch is closed
    // A move in the same step as the top switch opening still reaches the sample,
    // because driver skew decides the order of simultaneous switches.
    if (^top === 1'bx) dac_failure("top switch control unknown");
    sum = 0.0;
    for (int group = 0; group <= 9; group++) begin
      if (top || top_was_closed) sampled_lsb[group] = bottom_lsb[group];
      sum += units(group) * (sampled_lsb[group] - bottom_lsb[group]) / FULL_SCALE_LSB;
    end
    top_was_closed = top;
    residue_lsb = sum;
  endtask

  // Settle the DAC shortly after every switch move, so a comparison clocked at
  // the same edge as a move still sees the old residue.
  always @(smp, top, vc, bs, up, dn, input_lsb) #0.01 settle();

  // Compare on the gated clock
  // q is high for a positive residue, and the SR latch holds it between comparisons.
  wire comparator_clock = clk & cmp_en;
  int  comparisons = 0;
  always @(posedge comparator_clock) begin
    comparisons++;
    q  <= #(DECISION_NS) residue_lsb > 0.0;
    qb <= #(DECISION_NS) residue_lsb <= 0.0;
  end

  // Count cycles from reset
  int cycle_count = 0;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle_count <= 0;
    else        cycle_count <= cycle_count + 1;
  end
  wire [3:0] phase = cycle_count[3:0];

  // Check data and valid in the middle of every cycle
  real       expected_input[$];
  int        expected_code[$];
  string     expected_label[$];
  logic [9:0] held_data = '0;
  int        aborted_code = -1;

  always @(negedge clk) begin
    if (phase == 4'd0) dac_fault = 1'b0;
    if (aborted_code >= 0 && data === 10'(aborted_code))
      fail($sformatf("%s: data shows the aborted conversion's code %0d", case_label, data));
    if (!rst_n) begin
      if (valid !== 1'b0) fail($sformatf("%s: valid %b while reset is low", case_label, valid));
    end else if (cycle_count > 0 && phase == 4'd0) begin
      if (expected_code.size() == 0) begin
        fail("no conversion was due at this data update");
      end else begin
        real   input_value;
        int    code;
        string label;
        input_value = expected_input.pop_front();
        code = expected_code.pop_front();
        label = expected_label.pop_front();
        checked++;
        if (valid !== 1'b1)
          fail($sformatf("%s: valid %b when the data update is due", label, valid));
        if (data !== 10'(code))
          fail($sformatf("%s: input %+.3f LSB, expected code %0d, data %0d", label,
                         input_value, code, data));
        if (comparisons != 10)
          fail($sformatf("%s: %0d comparisons instead of 10", label, comparisons));
        aborted_code = -1;
      end
    end else begin
      if (valid !== 1'b0)
        fail($sformatf("%s: valid %b in cycle %0d of a conversion", case_label, valid, phase));
      if (data !== held_data)
        fail($sformatf("%s: data changed from %0d to %0d in cycle %0d without valid",
                       case_label, held_data, data, phase));
    end
    held_data = data;
    if (!rst_n || phase == 4'd0) comparisons = 0;
  end

  // Convert one input
  // The input is applied in cycle 3, one cycle before the sampling instant, and
  // replaced by a decoy 400 LSB away once the bus has left the input in cycle 5.
  task automatic convert(input string label, input real value);
    while (phase != 4'd3) @(negedge clk);
    case_label = label;
    input_lsb = value;
    expected_input.push_back(value);
    expected_code.push_back(ideal_code(value));
    expected_label.push_back(label);
    while (phase != 4'd5) @(negedge clk);
    input_lsb = value > 0.0 ? value - 400.0 : value + 400.0;
  endtask

  // Convert an input near the centre of a code
  // The reference model must give the code back, which keeps every input in range.
  task automatic convert_code(input string label, input int code, input real offset);
    real value;
    value = code - 511.5 + offset;
    if (ideal_code(value) != code)
      fail($sformatf("%s: input %+.3f LSB is not inside code %0d", label, value, code));
    convert(label, value);
  endtask

  // Draw a fraction from -0.4 to +0.4 LSB, so every input stays 0.1 LSB off a threshold
  function automatic real draw_offset();
    int steps;
    steps = $unsigned($random(seed)) % 801;
    return (steps - 400) / 1000.0;
  endfunction

  initial begin
    int code;

    // Reset, and release between clock edges
    #1 rst_n = 1'b0;
    armed = 1'b1;
    repeat (3) @(negedge clk);
    #7 rst_n = 1'b1;

    // Convert the end-of-range and mid-scale codes
    $display("logic_bench: end-of-range and mid-scale codes");
    convert_code("code 0", 0, -0.3);
    convert_code("code 1", 1, 0.3);
    convert_code("code 1022", 1022, -0.3);
    convert_code("code 1023", 1023, 0.3);
    convert_code("code 511", 511, 0.4);
    convert_code("code 512", 512, -0.4);

    // Convert the same input twice
    $display("logic_bench: the same code twice in a row");
    convert_code("repeat 345 first", 345, 0.2);
    convert_code("repeat 345 second", 345, 0.2);

    // Convert random codes
    $display("logic_bench: %0d random codes, seed %0d", RANDOM_CONVERSIONS, SEED);
    for (int index = 0; index < RANDOM_CONVERSIONS; index++) begin
      code = $unsigned($random(seed)) % 1024;
      convert_code($sformatf("random %0d", index), code, draw_offset());
    end

    // Abort a conversion by reset after its sixth decision
    // The aborted code is about half the range away from the code before it and
    // never 0, so neither the held data nor a cleared register can be taken for it.
    $display("logic_bench: reset in the middle of a conversion");
    code = 1 + (code + 512) % 1023;
    convert_code("aborted", code, 0.1);
    while (phase != 4'd11) @(negedge clk);
    #17 rst_n = 1'b0;
    case_label = "reset in cycle 11";
    aborted_code = code;
    expected_input.delete();
    expected_code.delete();
    expected_label.delete();
    #150 rst_n = 1'b1;
    convert_code("after reset", (code + 300) % 1024, -0.1);

    // Wait for the last data update
    // Stop 1 ns past the falling edge, once the checks of that edge have run.
    while (phase != 4'd1) @(negedge clk);
    #1;
    if (expected_code.size() != 0) fail("the last conversion was never checked");
    if (aborted_code >= 0) fail("the conversion after reset never gave its code");
    $display("logic_bench: %0d conversions checked, %0d failures", checked, failures);
    $finish(0);
  end

endmodule
