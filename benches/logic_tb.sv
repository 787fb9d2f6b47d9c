// Controller logic bench
`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD = 31.25;
  localparam int SIDE = 36;
  localparam int ELEMENTS = 2 * SIDE;
  localparam int DECISIONS = 10;
  localparam int LOGIC_PHASE_PAIRS_LOG2 = 5;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        calibrate = 1'b0;
  logic        limit_load = 1'b0;
  logic [18:0] limit = '0;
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

  // The phase of the dither moves every 32 pairs here, so that the bench's pairs see it move.
  sar_controller #(.PHASE_PAIRS_LOG2(LOGIC_PHASE_PAIRS_LOG2)) dut (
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

  // case from the Python bench
  longint caps [ELEMENTS];
  longint total_p;
  longint total_n;
  longint level_scale;
  longint droop;
  int     pair_limit;
  int     frames;
  longint inputs [$];
  bit     requests [$];

  integer case_file;
  integer result;

  task automatic read_case(input string path);
    string  label;
    longint value;
    int     request;
    int     index;

    case_file = $fopen(path, "r");
    if (case_file == 0) begin
      $display("ERROR: cannot open %s", path);
      $finish;
    end
    void'($fscanf(case_file, "%s %d", label, level_scale));
    void'($fscanf(case_file, "%s %d", label, droop));
    void'($fscanf(case_file, "%s %d", label, pair_limit));
    void'($fscanf(case_file, "%s %d", label, frames));
    for (int side = 0; side < 2; side++) begin
      void'($fscanf(case_file, "%s", label));
      for (int e = 0; e < SIDE; e++) begin
        void'($fscanf(case_file, "%d", value));
        caps[SIDE * side + e] = value;
      end
    end
    for (int f = 0; f < frames; f++) begin
      if ($fscanf(case_file, "%s %d %d %d", label, index, value, request) != 4 || index != f) begin
        $display("ERROR: frame %0d of %s is unreadable", f, path);
        $finish;
      end
      inputs.push_back(value);
      requests.push_back(request != 0);
    end
    $fclose(case_file);

    total_p = 0;
    total_n = 0;
    for (int e = 0; e < SIDE; e++) begin
      total_p += caps[e];
      total_n += caps[SIDE + e];
    end
  endtask

  // levels of the bottom plates, held at the end of tracking
  int held [ELEMENTS];

  function automatic int level(input int element);
    if (hi[element])
      return 1;
    if (lo[element])
      return -1;
    return 0;
  endfunction

  // Decide from the charge on the two arrays. The top-plate difference is
  // vin + S * shift_p / total_p - S * shift_n / total_n, with S the nominal total, compared
  // here multiplied by 1000 * total_p * total_n, so that the bench and the Python model
  // decide exactly alike. The later conversion of a pair sees the held input less the droop.
  longint vin;
  int     frame = -1;
  int     decisions_taken;

  function automatic bit top_plate_positive();
    longint shift_p;
    longint shift_n;
    longint held_input;
    shift_p = 0;
    shift_n = 0;
    for (int e = 0; e < SIDE; e++) begin
      shift_p += caps[e] * (level(e) - held[e]);
      shift_n += caps[SIDE + e] * (level(SIDE + e) - held[SIDE + e]);
    end
    held_input = decisions_taken >= DECISIONS ? vin - droop : vin;
    return held_input * total_p * total_n + level_scale * (shift_p * total_n - shift_n * total_p) > 0;
  endfunction

  // Every element must be back at VCM for the first comparison of each conversion.
  int off_vcm = 0;

  always @(posedge comp_clk) begin
    if (decisions_taken % DECISIONS == 0 && (hi !== '0 || lo !== '0)) begin
      $display("  frame %0d: elements off VCM at comparison %0d", frame, decisions_taken + 1);
      off_vcm++;
    end
    q <= #2 top_plate_positive();
    decisions_taken++;
  end

  // Start each frame at the end of tracking. Inputs change 1 ns after the edge, and the
  // controller samples them on the next falling edge.
  always @(negedge sample) begin
    for (int e = 0; e < ELEMENTS; e++)
      held[e] = level(e);
    decisions_taken = 0;
    frame++;

    // levels held at the end of tracking, the dither of a pair
    $fwrite(result, "held %0d", frame);
    for (int e = 0; e < ELEMENTS; e++)
      $fwrite(result, " %0d", held[e]);
    $fwrite(result, "\n");

    // weights that this frame converts with
    $fwrite(result, "weights %0d", frame);
    for (int e = 0; e < 31; e++)
      $fwrite(result, " %0d", dut.weight[e]);
    $fwrite(result, "\n");

    if (frame < frames) begin
      vin = inputs[frame];
      #1;
      calibrate = requests[frame];
      if (frame == 0) begin
        limit = 19'(pair_limit);
        limit_load = 1'b1;
        @(negedge clk);
        #1;
        limit_load = 1'b0;
      end
      if (frame % 20 == 0)
        $display("  frame %0d of %0d", frame, frames);
    end
  end

  // record each code
  always @(posedge valid) begin
    #1;
    $fwrite(result, "code %0d %0d %0d %0d\n", code, swapped, calibrating, code_fine);
  end

  string case_path;
  string result_path;

  initial begin
    if (!$value$plusargs("case=%s", case_path))
      case_path = "logic_case.txt";
    if (!$value$plusargs("result=%s", result_path))
      result_path = "logic_result.txt";
    read_case(case_path);
    $display("logic bench: %0d frames, pair limit %0d", frames, pair_limit);
    result = $fopen(result_path, "w");
    for (int e = 0; e < ELEMENTS; e++)
      held[e] = 0;

    // release reset between clock edges
    rst_n = 1'b0;
    #(2.3 * PERIOD);
    rst_n = 1'b1;

    // the frame after the last one shows that every code is out
    wait (frame == frames);
    $fwrite(result, "frozen %0d\n", frozen);
    $fwrite(result, "pairs %0d\n", dut.pair_count);
    $fwrite(result, "off_vcm %0d\n", off_vcm);
    $fwrite(result, "end\n");
    $fclose(result);
    $display("logic bench: done at %0.1f us", $realtime / 1000.0);
    $finish;
  end

  initial begin
    wait (frames > 0);
    #(PERIOD * 32 * (frames + 4));
    $display("ERROR: time-out");
    $finish;
  end

endmodule
