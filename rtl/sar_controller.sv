// SAR controller
`timescale 1ns/1ps

module sar_controller #(
  // pairs between two updates of the dither's phase, as a power of two
  parameter int PHASE_PAIRS_LOG2 = 12
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        calibrate,
  input  logic        limit_load,
  input  logic [18:0] limit,
  input  logic        q,
  output logic        sample,
  output logic        comp_clk,
  output logic [71:0] hi,
  output logic [71:0] lo,
  output logic [9:0]  code,
  output logic [11:0] code_fine,
  output logic        valid,
  output logic        swapped,
  output logic        calibrating,
  output logic        frozen
);

  // array layout
  localparam int UNARY_ELEMENTS = 31;
  localparam logic [35:0] GROUP_1 = 36'h0_0000_FFFF;
  localparam logic [35:0] GROUP_2 = 36'h0_00FF_0000;
  localparam logic [35:0] UNARY_DITHER = 36'h0_00FF_0000;
  localparam logic [35:0] GROUP_3 = 36'h0_0F00_0000;
  localparam logic [35:0] GROUP_4 = 36'h0_3000_0000;
  localparam logic [35:0] GROUP_5 = 36'h0_4000_0000;
  localparam logic [35:0] CAP_4C = 36'h0_8000_0000;
  localparam logic [35:0] CAP_2C = 36'h1_0000_0000;
  localparam logic [35:0] CAP_1C = 36'h2_0000_0000;
  localparam logic [35:0] TERMINATION = 36'h4_0000_0000;
  localparam logic [35:0] FRACTION_CAP = 36'h8_0000_0000;
  localparam logic [35:0] LOWER_CAPS = CAP_4C | CAP_2C | CAP_1C | TERMINATION;
  localparam logic [35:0] STEP_CAPS = ~FRACTION_CAP;
  localparam logic [71:0] SIDE_P = {36'b0, {36{1'b1}}};
  localparam logic [71:0] SIDE_N = ~SIDE_P;

  // frame timing
  localparam logic [4:0] NORMAL_LAST = 5'd15;
  localparam logic [4:0] CAL_LAST = 5'd31;

  // Each pair weight is an unsigned 9.22 accumulator. Conversion values carry one more
  // fraction bit, so the half weights of the swapped conversion stay exact.
  localparam int WEIGHT_WIDTH = 31;
  localparam int WEIGHT_FRACTION = 22;
  localparam int FROZEN_FRACTION = 12;
  localparam int ROUND_BITS = WEIGHT_FRACTION - FROZEN_FRACTION;
  localparam int VALUE_WIDTH = 36;
  localparam int FRACTION = 23;
  localparam logic [WEIGHT_WIDTH-1:0] WEIGHT_NOMINAL = 31'd16 << WEIGHT_FRACTION;
  localparam logic signed [VALUE_WIDTH-1:0] LSB = 36'sd1 << FRACTION;

  // The update is 2^-10 of the pair difference, moved from 2^-23 to 2^-22 units.
  localparam int STEP_SHIFT = 10 + FRACTION - WEIGHT_FRACTION;
  localparam int CORRECTION_WIDTH = VALUE_WIDTH + 1 - STEP_SHIFT;
  localparam logic [9:0] SKIP_LOW = 10'd16;
  localparam logic [9:0] SKIP_HIGH = 10'd1008;

  // Each unary group keeps the sum of its weights in a register just wide enough for
  // the sum of 16, 8, 4, 2 or 1 full accumulators.
  localparam int GROUPS = 5;
  localparam int SUM_WIDTH = WEIGHT_WIDTH + 4;

  localparam int PAIR_BITS = 19;
  localparam logic [PAIR_BITS-1:0] PAIR_LIMIT_RESET = 19'd1 << 18;

  // x^31 + x^28 + 1, stepped at every falling edge of a pair
  localparam int LFSR_BITS = 31;
  localparam logic [LFSR_BITS-1:0] LFSR_SEED = 31'h5A5A_5A5A;

  // frame state
  logic [4:0] cycle;
  logic       cal_frame;
  logic       track_hold;
  logic       track_start;
  logic       compare_enable;
  logic       park;

  // calibration pair selection
  logic [4:0]           cal_element;
  logic [1:0]           cal_pass;
  logic                 cal_side;
  logic                 cal_swapped_first;
  logic [LFSR_BITS-1:0] lfsr;
  logic [PAIR_BITS-1:0] pair_count;
  logic [PAIR_BITS-1:0] pair_limit;

  // plate drive
  logic [71:0] step_hi;
  logic [71:0] step_lo;
  logic [71:0] dither_hi;
  logic [71:0] dither_lo;

  // result path
  logic [WEIGHT_WIDTH-1:0]       ring [UNARY_ELEMENTS];
  logic [SUM_WIDTH-1:0]          group_sum [GROUPS];
  logic signed [VALUE_WIDTH-1:0] step_weight;
  logic signed [VALUE_WIDTH-1:0] acc;
  logic signed [VALUE_WIDTH-1:0] value_first;

  // weight update
  logic                               element_decision;
  logic                               update_enable;
  logic signed [CORRECTION_WIDTH-1:0] correction;

  // decode the current cycle
  function automatic logic [3:0] decision_of(input logic [4:0] at, input logic cal);
    if (!cal && at >= 5'd4 && at <= 5'd13)
      return 4'(at - 5'd3);
    if (cal && at >= 5'd5 && at <= 5'd14)
      return 4'(at - 5'd4);
    if (cal && at >= 5'd18 && at <= 5'd27)
      return 4'(at - 5'd17);
    return 4'd0;
  endfunction

  function automatic logic [35:0] group_mask(input logic [3:0] step);
    case (step)
      4'd1: return GROUP_1;
      4'd2: return GROUP_2;
      4'd3: return GROUP_3;
      4'd4: return GROUP_4;
      4'd5: return GROUP_5;
      default: return '0;
    endcase
  endfunction

  function automatic logic [3:0] step_of(input logic [4:0] element);
    if (element < 5'd16)
      return 4'd1;
    if (element < 5'd24)
      return 4'd2;
    if (element < 5'd28)
      return 4'd3;
    if (element < 5'd30)
      return 4'd4;
    return 4'd5;
  endfunction

  // The code is the fine code without its two fraction bits, at both clips too.
  function automatic logic [11:0] code_fine_of(input logic signed [VALUE_WIDTH-1:0] value);
    logic signed [VALUE_WIDTH-1:0] level;
    level = (value >>> (FRACTION - 2)) + 2048;
    if (level < 0)
      return 12'd0;
    if (level > 4095)
      return 12'd4095;
    return level[11:0];
  endfunction

  logic [3:0]  decision;
  logic        second_conversion;
  logic        swap_now;
  logic        frame_end;
  logic [4:0]  cycle_next;
  logic [4:0]  rounds_left;
  logic        rounding;
  logic        cal_next;
  logic [35:0] element_one_hot;
  logic        last_element;
  logic [3:0]  element_step;
  logic        park_cycle;

  assign decision = decision_of(cycle, cal_frame);
  assign second_conversion = cal_frame && cycle >= 5'd18;
  assign swap_now = cal_frame && (second_conversion ^ cal_swapped_first);
  assign frame_end = cycle == (cal_frame ? CAL_LAST : NORMAL_LAST);
  assign cycle_next = frame_end || rounding ? 5'd0 : cycle + 5'd1;
  assign element_one_hot = 36'd1 << cal_element;
  assign last_element = cal_element == 5'(UNARY_ELEMENTS - 1);
  assign element_step = step_of(cal_element);
  assign park_cycle = cal_frame ? (cycle == 5'd15 || cycle == 5'd28) : cycle == 5'd14;

  // Count the pairs at the frame end. Another pair starts only below the limit, and the
  // frame end that reaches the limit freezes the weights.
  logic [PAIR_BITS-1:0] pairs_done;
  logic                 limit_reached;
  logic                 freeze;

  assign pairs_done = pair_count + PAIR_BITS'(cal_frame);
  assign limit_reached = pairs_done >= pair_limit;
  assign freeze = frame_end && !frozen && limit_reached;
  assign cal_next = frame_end ? calibrate && !frozen && !limit_reached : cal_frame;

  // select the capacitors of this step
  logic [35:0] group;
  logic        swap_here;
  logic [35:0] own_mask;
  logic [35:0] other_mask;
  logic [71:0] step_mask;

  always_comb begin
    group = group_mask(decision);
    swap_here = swap_now && |(group & element_one_hot);
    own_mask = '0;
    other_mask = '0;

    case (decision)
      4'd1, 4'd2, 4'd3, 4'd4, 4'd5: begin
        own_mask = swap_here ? (group & ~element_one_hot) | LOWER_CAPS : group;
        other_mask = group;
      end
      4'd6: begin
        own_mask = swap_now ? element_one_hot : CAP_4C;
        other_mask = swap_now ? '0 : CAP_4C;
      end
      4'd7: begin
        own_mask = swap_now ? '0 : CAP_2C;
        other_mask = swap_now ? CAP_4C : CAP_2C;
      end
      4'd8: begin
        own_mask = swap_now ? '0 : CAP_1C;
        other_mask = swap_now ? CAP_2C : CAP_1C;
      end
      4'd9: begin
        own_mask = '0;
        other_mask = swap_now ? CAP_1C : '0;
      end
      default: ;
    endcase

    // map the calibrated side, the termination step is always on side p
    step_mask = cal_side ? {own_mask, other_mask} : {other_mask, own_mask};
    if (decision == 4'd9 && !swap_now)
      step_mask = {36'b0, TERMINATION};
  end

  // Weigh the next decision a cycle ahead, so that only the final add or subtract
  // waits for q at the falling edge. The next decision is none at every frame end,
  // so the frame type of this cycle serves and calibrate stays off the path.
  logic [3:0]                    decision_ahead;
  logic                          swap_ahead;
  logic [WEIGHT_WIDTH-1:0]       element_weight;
  logic signed [VALUE_WIDTH-1:0] step_weight_next;

  assign decision_ahead = decision_of(cycle_next, cal_frame);
  assign swap_ahead = cal_frame && ((cycle_next >= 5'd18) ^ cal_swapped_first);
  assign element_weight = ring[0];

  // One subtractor serves the group sums. It weighs the group of the next decision, and
  // moves the sum of the element's group when the ring turns. The ring never turns in a
  // cycle before a decision.
  logic                          rotate;
  logic [SUM_WIDTH-1:0]          sum_step;
  logic [2:0]                    element_group;
  logic [2:0]                    sum_select;
  logic [VALUE_WIDTH-1:0]        sum_offset;
  logic [VALUE_WIDTH-1:0]        adjusted_sum;

  assign element_group = 3'(element_step - 4'd1);
  assign sum_select = rotate ? element_group
                    : decision_ahead >= 4'd1 && decision_ahead <= 4'd5 ? 3'(decision_ahead - 4'd1) : 3'd0;

  // the lower array stands in for half of the element under test
  always_comb begin
    sum_offset = '0;
    if (rotate)
      sum_offset = {sum_step, 1'b0};
    else if (swap_ahead && decision_ahead == element_step)
      sum_offset = VALUE_WIDTH'(element_weight) - (LSB <<< 3);
  end

  assign adjusted_sum = {group_sum[sum_select], 1'b0} - sum_offset;

  always_comb begin
    step_weight_next = '0;
    case (decision_ahead)
      4'd1, 4'd2, 4'd3, 4'd4, 4'd5: step_weight_next = adjusted_sum;
      4'd6: step_weight_next = swap_ahead ? VALUE_WIDTH'(element_weight) : LSB <<< 3;
      4'd7: step_weight_next = LSB <<< 2;
      4'd8: step_weight_next = LSB <<< 1;
      4'd9: step_weight_next = LSB;
      4'd10: step_weight_next = LSB >>> 1;
      default: ;
    endcase
  end

  // The first conversion of a pair is held from cycle 15 and the second stays in acc,
  // so both values are at hand in cycles 28 to 31.
  logic signed [VALUE_WIDTH-1:0] value_normal;
  logic signed [VALUE_WIDTH-1:0] value_swapped;
  logic signed [VALUE_WIDTH-1:0] reported_value;
  logic [11:0]                   reported_fine;
  logic [9:0]                    reported_code;

  assign value_normal = cal_swapped_first ? acc : value_first;
  assign value_swapped = cal_swapped_first ? value_first : acc;
  assign reported_value = !cal_frame ? acc : cycle == 5'd30 ? value_swapped : value_normal;
  assign reported_fine = code_fine_of(reported_value);
  assign reported_code = reported_fine[11:2];

  // The adder of acc also forms d_j * (D_normal - D_swapped) in cycle 28, where no
  // decision falls. Each operand is inverted as needed, with a carry in of 1.
  logic                          pair_difference;
  logic                          first_minus_second;
  logic                          invert_acc;
  logic                          invert_addend;
  logic signed [VALUE_WIDTH:0]   acc_wide;
  logic signed [VALUE_WIDTH:0]   first_wide;
  logic signed [VALUE_WIDTH:0]   step_wide;
  logic signed [VALUE_WIDTH:0]   augend;
  logic signed [VALUE_WIDTH:0]   addend;
  logic signed [VALUE_WIDTH:0]   sum;
  logic signed [VALUE_WIDTH-1:0] acc_next;
  logic signed [VALUE_WIDTH:0]   difference;

  assign pair_difference = cal_frame && cycle == 5'd28;
  assign first_minus_second = element_decision != cal_swapped_first;
  assign invert_acc = pair_difference && first_minus_second;
  assign invert_addend = pair_difference ? !first_minus_second : !q;

  // Widen with the sign here. Inside the expressions below acc would be zero-extended,
  // which breaks bit 36 of the difference.
  assign acc_wide = acc;
  assign first_wide = value_first;
  assign step_wide = step_weight;
  assign augend = (decision == 4'd1 ? '0 : acc_wide) ^ {(VALUE_WIDTH + 1){invert_acc}};
  assign addend = (pair_difference ? first_wide : step_wide) ^ {(VALUE_WIDTH + 1){invert_addend}};
  assign sum = augend + addend + (VALUE_WIDTH + 1)'(invert_acc || invert_addend);
  assign acc_next = sum[VALUE_WIDTH-1:0];
  assign difference = sum;

  // sequence on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= NORMAL_LAST;
      cal_frame <= 1'b0;
      calibrating <= 1'b0;
      track_hold <= 1'b1;
      compare_enable <= 1'b0;
      step_hi <= '0;
      step_lo <= '0;
      step_weight <= '0;
      acc <= '0;
      value_first <= '0;
      element_decision <= 1'b0;
      update_enable <= 1'b0;
      correction <= '0;
      code_fine <= '0;
      valid <= 1'b0;
      swapped <= 1'b0;
    end else begin
      cycle <= cycle_next;
      cal_frame <= cal_next;
      compare_enable <= decision_ahead != 4'd0;
      step_weight <= step_weight_next;

      if (frame_end) begin
        calibrating <= cal_next;
        track_hold <= 1'b1;
      end
      if (cycle == 5'd3)
        track_hold <= 1'b0;

      // register the decision and take the step
      if (decision != 4'd0) begin
        step_hi <= (decision == 4'd1 ? '0 : step_hi) | (step_mask & (q ? SIDE_N : SIDE_P));
        step_lo <= (decision == 4'd1 ? '0 : step_lo) | (step_mask & (q ? SIDE_P : SIDE_N));
        acc <= acc_next;
      end

      // clear the steps while the plates are parked
      if (park_cycle) begin
        step_hi <= '0;
        step_lo <= '0;
      end

      // keep what the update needs from the pair
      if (cal_frame && !swap_now && decision == element_step)
        element_decision <= q;
      if (cal_frame && cycle == 5'd15)
        value_first <= acc;
      if (cal_frame && cycle == 5'd28) begin
        update_enable <= reported_code >= SKIP_LOW && reported_code < SKIP_HIGH;
        correction <= CORRECTION_WIDTH'(difference >>> STEP_SHIFT);
      end

      // hand out the codes
      valid <= 1'b0;
      swapped <= 1'b0;
      if (!cal_frame && cycle == 5'd14) begin
        code_fine <= reported_fine;
        valid <= 1'b1;
      end
      if (cal_frame && cycle == 5'd28) begin
        code_fine <= reported_fine;
        valid <= 1'b1;
      end
      if (cal_frame && cycle == 5'd30) begin
        code_fine <= reported_fine;
        valid <= 1'b1;
        swapped <= 1'b1;
      end
    end
  end

  // Step the pair counter. Only the pass number mod 4 is kept, whose bit 0 gives the side
  // and bit 1 the order, so the swapped conversion comes first in passes 2 and 3 of four.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_element <= '0;
      cal_pass <= '0;
      pair_count <= '0;
      lfsr <= LFSR_SEED;
    end else begin
      if (cal_frame)
        lfsr <= {lfsr[LFSR_BITS-2:0], lfsr[30] ^ lfsr[27]};
      if (cal_frame && frame_end) begin
        cal_element <= last_element ? 5'd0 : cal_element + 5'd1;
        if (last_element)
          cal_pass <= cal_pass + 2'd1;
        pair_count <= pairs_done;
      end
      if (rounding)
        cal_element <= last_element ? 5'd0 : cal_element + 5'd1;
    end
  end

  assign cal_side = cal_pass[0];
  assign cal_swapped_first = cal_pass[1];

  // load the pair limit and freeze
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pair_limit <= PAIR_LIMIT_RESET;
      frozen <= 1'b0;
    end else begin
      if (limit_load)
        pair_limit <= limit;
      if (freeze)
        frozen <= 1'b1;
    end
  end

  // The freeze turns the ring once round, one place a cycle, and rounds the weight at
  // place 0 each time. The frame that follows holds at cycle 0, tracking, until the
  // ring is back in place.
  logic [4:0] rounds_next;

  assign rounds_next = freeze ? 5'(UNARY_ELEMENTS) : rounding ? rounds_left - 5'd1 : 5'd0;
  assign rounding = rounds_left != 5'd0;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rounds_left <= '0;
      rotate <= 1'b0;
    end else begin
      rounds_left <= rounds_next;
      rotate <= rounds_next != 5'd0 || (cal_next && cycle_next == 5'd29);
    end
  end

  // Take a step off the weight at place 0: the correction in a pair, or its own low ten
  // bits as a signed number, which rounds it to nearest.
  logic signed [CORRECTION_WIDTH-1:0] weight_step;
  logic signed [WEIGHT_WIDTH+1:0]     weight_sum;
  logic [WEIGHT_WIDTH-1:0]            updated_weight;

  assign weight_step = rounding ? CORRECTION_WIDTH'($signed(element_weight[ROUND_BITS-1:0]))
                     : update_enable ? correction : '0;
  assign weight_sum = $signed({2'b0, element_weight}) - weight_step;
  assign updated_weight = weight_sum[WEIGHT_WIDTH-1:0];

  // The weight wraps at 2^31, so its group sum moves by the step less the wrap.
  assign sum_step = SUM_WIDTH'(weight_step) + (SUM_WIDTH'($signed(weight_sum[WEIGHT_WIDTH+1:WEIGHT_WIDTH])) <<< WEIGHT_WIDTH);

  // Turn the ring at the rising edge in cycle 29 of every pair, half a cycle after the
  // falling edge that sets up the step. The weight under test goes to the last place,
  // and the next element comes to place 0.
  //
  // The ring is clocked only in the cycles where it turns, which spares an enable
  // multiplexer on each of its registers. As for comp_clk, the gate's enable comes from
  // a falling-edge register and is steady while clk is high. The flow builds the tree of
  // ring_clock by name, so keep that name.
  logic       ring_clock;
  logic [4:0] ring_start;

  clock_gate ring_gate (
    .clk(clk),
    .enable(rotate),
    .gated(ring_clock)
  );

  always_ff @(posedge ring_clock or negedge rst_n) begin
    if (!rst_n) begin
      for (int e = 0; e < UNARY_ELEMENTS; e++)
        ring[e] <= WEIGHT_NOMINAL;
      for (int g = 0; g < GROUPS; g++)
        group_sum[g] <= SUM_WIDTH'(WEIGHT_NOMINAL) << (GROUPS - 1 - g);
      ring_start <= '0;
    end else begin
      for (int e = 0; e < UNARY_ELEMENTS - 1; e++)
        ring[e] <= ring[e + 1];
      ring[UNARY_ELEMENTS - 1] <= updated_weight;
      for (int g = 0; g < GROUPS; g++)
        if (element_group == 3'(g))
          group_sum[g] <= adjusted_sum[SUM_WIDTH:1] & ((SUM_WIDTH'(1) << (SUM_WIDTH - g)) - 1);
      ring_start <= ring_start == 5'(UNARY_ELEMENTS - 1) ? 5'd0 : ring_start + 5'd1;
    end
  end

  // Weight of each element, for testbenches. Nothing drives an output from it, so
  // synthesis removes it with ring_start.
  logic [WEIGHT_WIDTH-1:0] weight [UNARY_ELEMENTS];

  always_comb
    for (int e = 0; e < UNARY_ELEMENTS; e++)
      weight[e] = ring[(e + UNARY_ELEMENTS - ring_start) % UNARY_ELEMENTS];

  // The phase puts both ends of the dither's 256 LSB window on carries, 32 LSB apart.
  // After the normal conversion of every 2^PHASE_PAIRS_LOG2-th pair it moves by that
  // pair's code, lower window bits and fraction levels, rounded to a whole LSB, plus one.
  logic [4:0] phase;
  logic [4:0] phase_step;
  logic [4:0] next_phase_step;
  logic       phase_pair;

  // The fraction levels of side p less side n, a = (lfsr[8] - lfsr[9]) - (lfsr[10] - lfsr[11]),
  // add the whole LSB nearest to 0.5 + 0.613 a: -1, 0, 0, 1 and 2 for a = -2 to 2.
  function automatic logic [4:0] fraction_rounding(input logic [3:0] bits);
    case (bits)
      4'b0110: return 5'd31;
      4'b0001, 4'b1000, 4'b1011, 4'b1101: return 5'd1;
      4'b1001: return 5'd2;
      default: return 5'd0;
    endcase
  endfunction

  assign next_phase_step = lfsr[7:3] + 5'd1 + fraction_rounding(lfsr[11:8]);
  assign phase_pair = &pair_count[PHASE_PAIRS_LOG2-1:0];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      phase <= '0;
    else if (cal_frame && cycle == 5'd28 && phase_pair)
      phase <= phase + phase_step + reported_fine[6:2];
  end

  // Elements 16 to 22 move in binary-weighted sets of 1, 2 and 4 from lfsr[2:0],
  // complementary on the two sides, and element 23 takes the carry of the lower window,
  // lfsr[7:3] plus the phase. Side p's lower array takes the window's low four bits as a
  // two's complement number with the fourth bit inverted (4C, 2C and C from its upper bit
  // against each other bit, the termination from its upper bit), and side n's lower array
  // takes VREF or ground together from the window's fifth bit, so that the lower shift is
  // the window less 16 LSB. Each fraction element takes one of three levels from a pair
  // of bits (a, b), VREF for 10 and ground for 01.
  logic [5:0]  lower_sum;
  logic [4:0]  lower_window;
  logic [35:0] unary_bits;
  logic [3:0]  lower_number;
  logic [35:0] lower_hi_p;
  logic [35:0] lower_lo_p;
  logic [35:0] lower_n;
  logic [35:0] fraction_a [2];
  logic [35:0] fraction_b [2];
  logic [71:0] next_dither_hi;
  logic [71:0] next_dither_lo;

  assign lower_sum = {1'b0, lfsr[7:3]} + {1'b0, phase};
  assign lower_window = lower_sum[4:0];
  assign unary_bits = {12'b0, lower_sum[5], {4{lfsr[2]}}, {2{lfsr[1]}}, lfsr[0], 16'b0};
  assign lower_number = {~lower_window[3], lower_window[2:0]};
  assign lower_hi_p = {2'b0, lower_number[0] & ~lower_number[3], lower_number[1] & ~lower_number[3],
                       lower_number[2] & ~lower_number[3], 31'b0};
  assign lower_lo_p = {1'b0, lower_number[3], lower_number[3] & ~lower_number[0], lower_number[3] & ~lower_number[1],
                       lower_number[3] & ~lower_number[2], 31'b0};
  assign lower_n = {1'b0, 4'b1111, 31'b0};

  always_comb
    for (int side = 0; side < 2; side++) begin
      fraction_a[side] = '0;
      fraction_b[side] = '0;
      fraction_a[side][35] = lfsr[8 + 2 * side];
      fraction_b[side][35] = lfsr[9 + 2 * side];
    end

  assign next_dither_hi = {~unary_bits & UNARY_DITHER | {36{~lower_window[4]}} & lower_n | fraction_a[1] & ~fraction_b[1],
                           unary_bits | lower_hi_p | fraction_a[0] & ~fraction_b[0]};
  assign next_dither_lo = {unary_bits | {36{lower_window[4]}} & lower_n | fraction_b[1] & ~fraction_a[1],
                           ~unary_bits & UNARY_DITHER | lower_lo_p | fraction_b[0] & ~fraction_a[0]};

  // Act at the rising edge where the frame asks for it. Each of these flops changes only
  // in cycles where the falling-edge flops they are combined with are steady, so the
  // outputs below do not glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_start <= 1'b1;
      park <= 1'b1;
      dither_hi <= '0;
      dither_lo <= '0;
      phase_step <= '0;
    end else begin
      if (cycle == 5'd0)
        track_start <= 1'b1;
      if (cycle == 5'd4)
        track_start <= 1'b0;

      if (cal_frame && cycle == 5'd0) begin
        dither_hi <= next_dither_hi;
        dither_lo <= next_dither_lo;
        phase_step <= next_phase_step;
      end
      if (cycle == 5'd4) begin
        dither_hi <= '0;
        dither_lo <= '0;
      end

      if (park_cycle)
        park <= 1'b1;
      if (cycle == 5'd4 || (cal_frame && cycle == 5'd18))
        park <= 1'b0;
    end
  end

  // drive the outputs
  assign sample = track_start & track_hold;
  assign comp_clk = clk & compare_enable;
  assign hi = (step_hi & {2{STEP_CAPS}} & ~{72{park}}) | dither_hi;
  assign lo = (step_lo & {2{STEP_CAPS}} & ~{72{park}}) | dither_lo;
  assign code = code_fine[11:2];

endmodule

// Clock gate of the weight ring. The flow keeps it a module of its own, so that
// synthesis maps it from clk itself and the gate sits next to the root of the tree.
(* keep_hierarchy *)
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  assign gated = clk & enable;

endmodule
