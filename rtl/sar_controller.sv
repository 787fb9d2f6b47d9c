// SAR controller
`timescale 1ns/1ps

module sar_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        calibrate,
  input  logic        q,
  output logic        sample,
  output logic        comp_clk,
  output logic [69:0] hi,
  output logic [69:0] lo,
  output logic [9:0]  code,
  output logic        valid,
  output logic        swapped,
  output logic        calibrating
);

  // array layout
  localparam int UNARY_ELEMENTS = 31;
  localparam logic [34:0] GROUP_1 = 35'h0_0000_FFFF;
  localparam logic [34:0] GROUP_2 = 35'h0_00FF_0000;
  localparam logic [34:0] GROUP_3 = 35'h0_0F00_0000;
  localparam logic [34:0] GROUP_4 = 35'h0_3000_0000;
  localparam logic [34:0] GROUP_5 = 35'h0_4000_0000;
  localparam logic [34:0] CAP_4C = 35'h0_8000_0000;
  localparam logic [34:0] CAP_2C = 35'h1_0000_0000;
  localparam logic [34:0] CAP_1C = 35'h2_0000_0000;
  localparam logic [34:0] TERMINATION = 35'h4_0000_0000;
  localparam logic [34:0] LOWER_CAPS = CAP_4C | CAP_2C | CAP_1C | TERMINATION;
  localparam logic [34:0] DITHER_CAPS = GROUP_2 | CAP_4C;
  localparam logic [69:0] SIDE_P = {35'b0, {35{1'b1}}};
  localparam logic [69:0] SIDE_N = ~SIDE_P;

  // frame timing
  localparam logic [4:0] NORMAL_LAST = 5'd15;
  localparam logic [4:0] CAL_LAST = 5'd31;

  // Weights are unsigned 9.12 numbers. The accumulator carries one more fraction bit,
  // so the half weights of the swapped conversion stay exact.
  localparam int WEIGHT_WIDTH = 21;
  localparam int FRACTION = 13;
  localparam int ACC_WIDTH = 29;
  localparam logic [WEIGHT_WIDTH-1:0] WEIGHT_NOMINAL = 21'd16 << 12;
  localparam logic signed [ACC_WIDTH-1:0] LSB = 29'sd1 << FRACTION;

  localparam logic [22:0] LFSR_SEED = 23'h5A5A5A;

  // frame state
  logic [4:0] cycle;
  logic       cal_frame;
  logic       track_hold;
  logic       track_start;
  logic       compare_enable;
  logic       park;

  // calibration pair selection
  logic [4:0]  cal_element;
  logic        cal_side;
  logic        cal_swapped_first;
  logic [22:0] lfsr;

  // plate drive
  logic [69:0] step_hi;
  logic [69:0] step_lo;
  logic [69:0] dither_hi;
  logic [69:0] dither_lo;

  // result path
  logic [WEIGHT_WIDTH-1:0]  weight [UNARY_ELEMENTS];
  logic signed [ACC_WIDTH-1:0] acc;
  logic [9:0] code_normal;
  logic [9:0] code_swapped;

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

  function automatic logic [34:0] group_mask(input logic [3:0] step);
    case (step)
      4'd1: return GROUP_1;
      4'd2: return GROUP_2;
      4'd3: return GROUP_3;
      4'd4: return GROUP_4;
      4'd5: return GROUP_5;
      default: return '0;
    endcase
  endfunction

  function automatic logic [9:0] code_of(input logic signed [ACC_WIDTH-1:0] value);
    logic signed [ACC_WIDTH-1:0] level;
    level = (value >>> FRACTION) + 512;
    if (level < 0)
      return 10'd0;
    if (level > 1023)
      return 10'd1023;
    return level[9:0];
  endfunction

  function automatic logic [22:0] lfsr_advance(input logic [22:0] state);
    logic [22:0] next;
    next = state;
    for (int i = 0; i < 9; i++)
      next = {next[21:0], next[22] ^ next[17]};
    return next;
  endfunction

  logic [3:0]  decision;
  logic        second_conversion;
  logic        swap_now;
  logic        frame_end;
  logic [4:0]  cycle_next;
  logic        cal_next;
  logic [34:0] element_one_hot;
  logic        park_cycle;

  assign decision = decision_of(cycle, cal_frame);
  assign second_conversion = cal_frame && cycle >= 5'd18;
  assign swap_now = cal_frame && (second_conversion ^ cal_swapped_first);
  assign frame_end = cycle == (cal_frame ? CAL_LAST : NORMAL_LAST);
  assign cycle_next = frame_end ? 5'd0 : cycle + 5'd1;
  assign cal_next = frame_end ? calibrate : cal_frame;
  assign element_one_hot = 35'd1 << cal_element;
  assign park_cycle = cal_frame ? (cycle == 5'd15 || cycle == 5'd28) : cycle == 5'd14;

  // select the capacitors of this step
  logic [34:0] group;
  logic        swap_here;
  logic [34:0] own_mask;
  logic [34:0] other_mask;
  logic [69:0] step_mask;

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
      step_mask = {35'b0, TERMINATION};
  end

  // weigh this step
  logic signed [ACC_WIDTH-1:0] step_weight;

  always_comb begin
    step_weight = '0;
    case (decision)
      4'd1, 4'd2, 4'd3, 4'd4, 4'd5: begin
        for (int e = 0; e < UNARY_ELEMENTS; e++)
          if (group[e]) begin
            if (swap_here && e == int'(cal_element))
              step_weight += (LSB <<< 3) + ACC_WIDTH'(weight[e]);
            else
              step_weight += ACC_WIDTH'(weight[e]) <<< 1;
          end
      end
      4'd6: step_weight = swap_now ? ACC_WIDTH'(weight[cal_element]) : LSB <<< 3;
      4'd7: step_weight = LSB <<< 2;
      4'd8: step_weight = LSB <<< 1;
      4'd9: step_weight = LSB;
      4'd10: step_weight = LSB >>> 1;
      default: ;
    endcase
  end

  logic signed [ACC_WIDTH-1:0] acc_next;

  assign acc_next = (decision == 4'd1 ? '0 : acc) + (q ? step_weight : -step_weight);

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
      acc <= '0;
      code <= '0;
      valid <= 1'b0;
      swapped <= 1'b0;
      code_normal <= '0;
      code_swapped <= '0;
    end else begin
      cycle <= cycle_next;
      cal_frame <= cal_next;
      compare_enable <= decision_of(cycle_next, cal_next) != 4'd0;

      if (frame_end) begin
        calibrating <= calibrate;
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

      // hand out the codes
      valid <= 1'b0;
      swapped <= 1'b0;
      if (!cal_frame && cycle == 5'd14) begin
        code <= code_of(acc);
        valid <= 1'b1;
      end
      if (cal_frame && decision == 4'd10) begin
        if (swap_now)
          code_swapped <= code_of(acc_next);
        else
          code_normal <= code_of(acc_next);
      end
      if (cal_frame && cycle == 5'd28) begin
        code <= code_normal;
        valid <= 1'b1;
      end
      if (cal_frame && cycle == 5'd30) begin
        code <= code_swapped;
        valid <= 1'b1;
        swapped <= 1'b1;
      end
    end
  end

  // Calibration pair selection. The LMS weight update, its accumulator, the pass counter that
  // alternates side and order, the skip rule and the freeze are not built yet, so side and order
  // keep their reset values.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_element <= '0;
      cal_side <= 1'b0;
      cal_swapped_first <= 1'b0;
      lfsr <= LFSR_SEED;
    end else if (cal_frame && frame_end) begin
      cal_element <= cal_element == 5'(UNARY_ELEMENTS - 1) ? 5'd0 : cal_element + 5'd1;
      lfsr <= lfsr_advance(lfsr);
    end
  end

  // keep the weights, which only reset writes for now
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      for (int e = 0; e < UNARY_ELEMENTS; e++)
        weight[e] <= WEIGHT_NOMINAL;
    else
      for (int e = 0; e < UNARY_ELEMENTS; e++)
        weight[e] <= weight[e];
  end

  // Act at the rising edge where the frame asks for it. Each of these flops changes only
  // in cycles where the falling-edge flops they are combined with are steady, so the
  // outputs below do not glitch.
  logic [34:0] dither_bits;

  assign dither_bits = {3'b0, lfsr[8], 7'b0, lfsr[7:0], 16'b0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_start <= 1'b1;
      park <= 1'b1;
      dither_hi <= '0;
      dither_lo <= '0;
    end else begin
      if (cycle == 5'd0)
        track_start <= 1'b1;
      if (cycle == 5'd4)
        track_start <= 1'b0;

      if (cal_frame && cycle == 5'd0) begin
        dither_hi <= {~dither_bits & DITHER_CAPS, dither_bits};
        dither_lo <= {dither_bits, ~dither_bits & DITHER_CAPS};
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
  assign hi = (step_hi & ~{70{park}}) | dither_hi;
  assign lo = (step_lo & ~{70{park}}) | dither_lo;

endmodule
