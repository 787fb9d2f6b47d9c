// SAR controller testbench
`timescale 1ns/1ps

module tb_sar_controller;

  localparam real PERIOD = 31.25;
  localparam int ELEMENTS = 72;
  localparam int SIDE = 36;
  localparam logic [30:0] NOMINAL_WEIGHT = 31'd16 << 22;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       calibrate = 1'b0;
  logic       limit_load = 1'b0;
  logic [18:0] limit = '0;
  logic       q = 1'b0;
  wire        sample;
  wire        comp_clk;
  wire [71:0] hi;
  wire [71:0] lo;
  wire [9:0]  code;
  wire [11:0] code_fine;
  wire        valid;
  wire        swapped;
  wire        calibrating;
  wire        frozen;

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

  int errors = 0;

  task automatic fail(input string message);
    $display("MISMATCH at %0.3f ns: %s", $realtime, message);
    errors++;
  endtask

  // Analog side. The input and every voltage are differential and in LSB. A bottom plate
  // moved by one level (VCM to VREF or VCM to ground) shifts its top plate by
  // NOMINAL_TOTAL * C / C_T LSB, with C_T the whole array of that side, so that one unit
  // of the nominal array is one LSB. The fraction element adds 0.61 unit to the 256.
  localparam real NOMINAL_TOTAL = 256.61;
  real vin = 0.0;
  real units [ELEMENTS];
  int  held [ELEMENTS];

  function automatic int level(input int element);
    if (hi[element])
      return 1;
    if (lo[element])
      return -1;
    return 0;
  endfunction

  function automatic real top_plate_difference();
    real total_p, total_n, shift_p, shift_n;
    total_p = 0.0;
    total_n = 0.0;
    shift_p = 0.0;
    shift_n = 0.0;
    for (int e = 0; e < SIDE; e++) begin
      total_p += units[e];
      total_n += units[SIDE + e];
      shift_p += units[e] * (level(e) - held[e]);
      shift_n += units[SIDE + e] * (level(SIDE + e) - held[SIDE + e]);
    end
    return vin + NOMINAL_TOTAL * shift_p / total_p - NOMINAL_TOTAL * shift_n / total_n;
  endfunction

  task automatic set_nominal_array();
    for (int side = 0; side < 2; side++) begin
      for (int e = 0; e < 31; e++)
        units[SIDE * side + e] = 8.0;
      units[SIDE * side + 31] = 4.0;
      units[SIDE * side + 32] = 2.0;
      units[SIDE * side + 33] = 1.0;
      units[SIDE * side + 34] = 1.0;
      units[SIDE * side + 35] = 0.61;
    end
  endtask

  // hold the bottom-plate levels at the end of tracking
  always @(negedge sample)
    for (int e = 0; e < ELEMENTS; e++)
      held[e] = level(e);

  // decide on the rising comparator clock, hold through reset
  always @(posedge comp_clk)
    q <= #2 top_plate_difference() > 0.0;

  // Reduce each output on its own, since $isunknown over the whole concatenation
  // reports unknowns that none of its parts hold in this Icarus version.
  function automatic logic outputs_known();
    return (^sample !== 1'bx) && (^comp_clk !== 1'bx) && (^hi !== 1'bx) && (^lo !== 1'bx)
        && (^code !== 1'bx) && (^code_fine !== 1'bx) && (^valid !== 1'bx) && (^swapped !== 1'bx) && (^calibrating !== 1'bx)
        && (^frozen !== 1'bx);
  endfunction

  // check the outputs on every clock edge
  logic checking = 1'b0;

  always @(clk) begin
    #1;
    if (checking) begin
      if (!outputs_known())
        fail("output is x or z");
      if (|(hi & lo))
        fail($sformatf("hi and lo both set on elements %h", hi & lo));
      if (sample && comp_clk)
        fail("comparator clocked while tracking");
      if (!calibrating && (hi[70] || lo[70]))
        fail("side n termination switched in a normal frame");
      if (!calibrating && (hi[35] || lo[35] || hi[71] || lo[71]))
        fail("fraction element switched in a normal frame");
    end
  end

  // plates move only at clock edges
  realtime last_edge = 0.0;

  always @(clk)
    last_edge = $realtime;

  always @(hi or lo)
    if (checking && rst_n && $realtime != last_edge)
      fail("plates moved between clock edges");

  task automatic check_reset_state(input string when);
    if (!outputs_known())
      fail($sformatf("output is x or z %s", when));
    if (sample !== 1'b1 || comp_clk !== 1'b0 || hi !== '0 || lo !== '0 || valid !== 1'b0
        || calibrating !== 1'b0)
      fail($sformatf("reset state wrong %s", when));
  endtask

  task automatic next_code(output logic [9:0] value, output logic was_swapped,
                           output logic was_calibrating);
    @(posedge valid);
    #1;
    value = code;
    was_swapped = swapped;
    was_calibrating = calibrating;
    if (code_fine[11:2] !== code)
      fail($sformatf("fine code %0d does not hold code %0d", code_fine, code));
  endtask

  function automatic real code_centre(input int value);
    return value - 511.5;
  endfunction

  logic [9:0] value;
  logic       was_swapped;
  logic       was_calibrating;
  logic [9:0] normal_code;
  logic [9:0] swapped_code;
  int         difference;
  int         dither [2][ELEMENTS];
  logic       same_dither;

  int centre_codes [14] = '{0, 1, 64, 192, 258, 509, 511, 512, 514, 765, 832, 960, 1022, 1023};

  // capture the dither held by each calibration pair
  int pair_count = 0;

  always @(negedge sample)
    if (calibrating) begin
      if (pair_count < 2)
        for (int e = 0; e < ELEMENTS; e++)
          dither[pair_count][e] = level(e);
      pair_count++;
    end

  initial begin
    rst_n = 1'b0;
    set_nominal_array();
    for (int e = 0; e < ELEMENTS; e++)
      held[e] = 0;

    // reset, then one normal frame and one calibration pair
    $display("reset test");
    vin = code_centre(512);
    #1;
    checking = 1'b1;
    check_reset_state("during reset");
    #(3.3 * PERIOD);
    check_reset_state("before release");
    rst_n = 1'b1;
    #1;
    check_reset_state("just after release");

    next_code(value, was_swapped, was_calibrating);
    if (value !== 10'd512 || was_swapped || was_calibrating)
      fail($sformatf("first frame after reset gave code %0d", value));
    else
      $display("  normal frame after reset: code %0d", value);

    calibrate = 1'b1;
    vin = 100.25;
    next_code(normal_code, was_swapped, was_calibrating);
    if (was_swapped || !was_calibrating)
      fail("first code of the pair is not the normal one");
    calibrate = 1'b0;
    next_code(swapped_code, was_swapped, was_calibrating);
    if (!was_swapped || !was_calibrating)
      fail("second code of the pair is not the swapped one");
    if (normal_code !== swapped_code)
      fail($sformatf("nominal pair gave %0d and %0d", normal_code, swapped_code));
    else
      $display("  nominal pair, element 0, side p: normal %0d, swapped %0d", normal_code, swapped_code);

    // Convert code centres on the nominal array. D lies half an LSB above floor(vin), so
    // the fine code is 4 * code + 2.
    $display("code-centre test");
    foreach (centre_codes[i]) begin
      vin = code_centre(centre_codes[i]);
      next_code(value, was_swapped, was_calibrating);
      if (value !== 10'(centre_codes[i]) || was_swapped || was_calibrating)
        fail($sformatf("code centre %0d gave %0d", centre_codes[i], value));
      else if (code_fine !== 12'(4 * centre_codes[i] + 2))
        fail($sformatf("code centre %0d gave fine code %0d", centre_codes[i], code_fine));
      else
        $display("  code %4d -> %4d, fine %4d", centre_codes[i], value, code_fine);
    end

    // Element 0 of side p carries 4 extra units (12 in all), so a side p unit is worth
    // 256.61/260.61 LSB. In the normal conversion the element 0 pair moves 19.82 LSB in
    // decision 1 where the code counts 16, and the 4C pair moves 7.94 LSB where it counts 8.
    // In the swapped conversion the lower capacitors and side n's half of element 0 move 15.88 LSB
    // where the code counts 16, and element 0 alone moves 11.82 LSB in decision 6 where it
    // counts 8. With d1 = +1 and d6 = -1 the normal code reads 3.88 LSB low and the swapped
    // code 3.94 LSB high, so the swapped code should lie about 7.8 LSB above the normal one.
    // The model gives 541 and 549 (difference +8) for an input of 31.5 LSB, which the first
    // dither pattern raises by 1.9 LSB. The check accepts a difference of 7 to 9.
    $display("mismatch pair test");
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check_reset_state("after a second reset");
    units[0] = 12.0;
    pair_count = 0;
    calibrate = 1'b1;
    vin = 31.5;
    #(2.2 * PERIOD);
    rst_n = 1'b1;

    next_code(normal_code, was_swapped, was_calibrating);
    if (was_swapped || !was_calibrating)
      fail("first code of the mismatch pair is not the normal one");
    next_code(swapped_code, was_swapped, was_calibrating);
    if (!was_swapped || !was_calibrating)
      fail("second code of the mismatch pair is not the swapped one");
    difference = int'(swapped_code) - int'(normal_code);
    if (difference < 7 || difference > 9)
      fail($sformatf("mismatch pair gave %0d and %0d, difference %0d, expected +8",
                     normal_code, swapped_code, difference));
    else
      $display("  mismatch pair, element 0, side p: normal %0d, swapped %0d, difference %0d",
               normal_code, swapped_code, difference);

    // the heavy element's weight must rise, d_1 being +1 and the normal code the lower
    if (dut.weight[0] <= NOMINAL_WEIGHT)
      fail($sformatf("mismatch pair left weight 0 at %0d, expected above %0d",
                     dut.weight[0], NOMINAL_WEIGHT));
    else
      $display("  weight 0 after the pair: %0.6f LSB", real'(dut.weight[0]) / 2.0 ** 22);

    // the next pair must bring a fresh dither
    next_code(normal_code, was_swapped, was_calibrating);
    next_code(swapped_code, was_swapped, was_calibrating);
    calibrate = 1'b0;
    same_dither = 1'b1;
    for (int e = 0; e < ELEMENTS; e++)
      if (dither[0][e] != dither[1][e])
        same_dither = 1'b0;
    if (same_dither)
      fail("two pairs held the same dither");
    else
      $display("  second pair: dither differs from the first");

    // A pair limit below the pair count freezes the weights at the next frame end, rounded
    // to 12 fraction bits, and no pair starts after that.
    $display("freeze test");
    @(negedge clk);
    #1;
    limit = 19'd1;
    limit_load = 1'b1;
    @(negedge clk);
    #1;
    limit_load = 1'b0;
    calibrate = 1'b1;
    next_code(value, was_swapped, was_calibrating);
    if (frozen)
      fail("froze before the frame end");
    next_code(value, was_swapped, was_calibrating);
    if (!frozen)
      fail("limit below the pair count did not freeze");
    for (int e = 0; e < 31; e++)
      if (dut.weight[e][9:0] !== 10'd0)
        fail($sformatf("frozen weight %0d is %0d, not rounded", e, dut.weight[e]));
    repeat (3) begin
      next_code(value, was_swapped, was_calibrating);
      if (was_calibrating)
        fail("pair started after the freeze");
    end
    calibrate = 1'b0;
    $display("  frozen, weight 0 at %0.6f LSB, no pair in three requests", real'(dut.weight[0]) / 2.0 ** 22);

    // Raise every weight to 20 LSB between two frames, so that D reaches +-635.5 LSB and
    // both codes clip. The ring does not turn in normal frames.
    $display("clip test");
    for (int e = 0; e < 31; e++)
      dut.ring[e] = 31'd20 << 22;
    for (int g = 0; g < 5; g++)
      dut.group_sum[g] = 35'd20 << (22 + 4 - g);
    vin = 600.0;
    next_code(value, was_swapped, was_calibrating);
    vin = -600.0;
    if (value !== 10'd1023 || code_fine !== 12'd4095)
      fail($sformatf("D of +635.5 LSB gave code %0d, fine code %0d", value, code_fine));
    else
      $display("  D +635.5 LSB: code %0d, fine %0d", value, code_fine);
    next_code(value, was_swapped, was_calibrating);
    if (value !== 10'd0 || code_fine !== 12'd0)
      fail($sformatf("D of -635.5 LSB gave code %0d, fine code %0d", value, code_fine));
    else
      $display("  D -635.5 LSB: code %0d, fine %0d", value, code_fine);

    if (errors == 0)
      $display("RESULT: PASS");
    else
      $display("RESULT: FAIL, %0d mismatches", errors);
    $finish;
  end

  initial begin
    #(600 * PERIOD);
    fail("timeout");
    $display("RESULT: FAIL, %0d mismatches", errors);
    $finish;
  end

endmodule
