// Controller on random decisions
`timescale 1ns/1ps

module tb_random_decisions;

  localparam real PERIOD = 31.25;
  localparam int LEADING_FRAMES = 3;
  localparam int PAIRS = 70;
  localparam int TRAILING_FRAMES = 6;
  localparam int FRAMES = LEADING_FRAMES + PAIRS + TRAILING_FRAMES;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        calibrate = 1'b0;
  logic        limit_load = 1'b0;
  logic [18:0] limit = 19'(PAIRS);
  logic        q = 1'b0;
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

  integer result;
  integer record;
  int     frame = -1;
  string  taken = "";

  // The comparator answers from a fixed seed, so that the two conversions of a pair
  // differ widely and often in sign.
  integer seed = 1021;
  logic   answer;

  always @(posedge comp_clk) begin
    answer = $random(seed) & 1;
    taken = {taken, answer ? "1" : "0"};
    q <= #2 answer;
  end

  // Start each frame at the end of tracking, as the logic bench does, and request a
  // pair in every frame after the leading ones.
  always @(negedge sample) begin
    if (frame >= 0)
      $fwrite(record, "frame %0d %s\n", frame, taken);
    taken = "";
    frame++;

    $fwrite(result, "weights %0d", frame);
    for (int e = 0; e < 31; e++)
      $fwrite(result, " %0d", dut.weight[e]);
    $fwrite(result, "\n");

    #1;
    calibrate = frame >= LEADING_FRAMES - 1;
    if (frame % 20 == 0)
      $display("  frame %0d of %0d", frame, FRAMES);
  end

  always @(posedge valid) begin
    #1;
    $fwrite(result, "code %0d %0d %0d %0d\n", code, swapped, calibrating, code_fine);
  end

  string result_path;
  string record_path;

  initial begin
    if (!$value$plusargs("result=%s", result_path))
      result_path = "random_result.txt";
    if (!$value$plusargs("decisions=%s", record_path))
      record_path = "random_decisions.txt";
    result = $fopen(result_path, "w");
    record = $fopen(record_path, "w");
    $display("random decisions: %0d frames, pair limit %0d", FRAMES, PAIRS);

    // load the limit during reset, release between clock edges
    limit_load = 1'b1;
    #(2.3 * PERIOD);
    rst_n = 1'b1;
    @(negedge clk);
    #1;
    limit_load = 1'b0;

    wait (frame == FRAMES);
    $fwrite(result, "frozen %0d\n", frozen);
    $fwrite(result, "pairs %0d\n", dut.pair_count);
    $fwrite(result, "end\n");
    $fclose(result);
    $fclose(record);
    $display("random decisions: done at %0.1f us", $realtime / 1000.0);
    $finish;
  end

  initial begin
    #(PERIOD * 32 * (FRAMES + 4));
    $display("ERROR: time-out");
    $finish;
  end

endmodule
