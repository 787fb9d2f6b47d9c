// Controller reset test
`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD = 31.25;
  localparam int OUTPUT_BITS = 172;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        calibrate = 1'b1;
  logic        limit_load = 1'b1;
  logic [18:0] limit = 19'd3;
  logic        q = 1'b1;
  wire         sample;
  wire         comp_clk;
  wire [71:0]  hi;
  wire [71:0]  lo;
  wire [9:0]   code;
  wire [11:0]  code_fine;
  wire         valid;
  wire         swapped;
  wire         calibrating;
  wire         frozen;

  sar_controller dut (
    .clk(clk),
    .rst_n(rst_n),
    .calibrate(calibrate),
    .limit_load(limit_load),
    .limit(limit),
    .q(q),
    .sample(sample),
    .comp_clk(comp_clk),
    .hi(hi),
    .lo(lo),
    .code(code),
    .code_fine(code_fine),
    .valid(valid),
    .swapped(swapped),
    .calibrating(calibrating),
    .frozen(frozen)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // the comparator answers every clock
  always @(posedge clk)
    q <= #2 ~q;

  // Test each output bit on its own, because this Icarus version reports unknowns in a
  // reduction over a whole concatenation that none of its parts hold.
  logic [OUTPUT_BITS-1:0] unknown = '0;

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic check(input string when);
    int bit_index;
    int found;
    logic [OUTPUT_BITS-1:0] now;
    now = '0;
    bit_index = 0;
    now[bit_index++] = !known(sample);
    now[bit_index++] = !known(comp_clk);
    for (int b = 0; b < 72; b++)
      now[bit_index++] = !known(hi[b]);
    for (int b = 0; b < 72; b++)
      now[bit_index++] = !known(lo[b]);
    for (int b = 0; b < 10; b++)
      now[bit_index++] = !known(code[b]);
    for (int b = 0; b < 12; b++)
      now[bit_index++] = !known(code_fine[b]);
    now[bit_index++] = !known(valid);
    now[bit_index++] = !known(swapped);
    now[bit_index++] = !known(calibrating);
    now[bit_index++] = !known(frozen);
    found = $countones(now);
    unknown |= now;
    $display("  %s: %0d output bits unknown", when, found);
  endtask

  function automatic string edge_name();
    string name;
    name = clk ? "rising" : "falling";
    return {"1 ns after a ", name, " clock edge"};
  endfunction

  initial begin
    $display("reset test");

    // first reset, with every input driven
    rst_n = 1'b0;
    #1;
    check("1 ns into reset");
    #(3.3 * PERIOD);
    check("end of reset");
    rst_n = 1'b1;
    #1;
    check("1 ns after release");
    repeat (4) begin
      @(clk);
      #1;
      check(edge_name());
    end

    // second reset in the middle of a calibration pair
    limit_load = 1'b0;
    repeat (40) @(negedge clk);
    #7;
    rst_n = 1'b0;
    #1;
    check("1 ns into a reset during a pair");
    #(2.1 * PERIOD);
    rst_n = 1'b1;
    #1;
    check("1 ns after its release");
    repeat (4) begin
      @(clk);
      #1;
      check(edge_name());
    end

    $display("unknown_bits %0d", $countones(unknown));
    $finish;
  end

endmodule
