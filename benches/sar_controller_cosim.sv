// SAR controller for d_cosim
`timescale 1ns/1ps

// The output is one 171-bit vector out[170:0], carried as six words because the Icarus
// shim of d_cosim in ngspice 45 moves at most 32 bits a port, and the bits of a wider port
// are lost or misplaced. d_cosim numbers the bits of every port from its most significant
// bit and joins the ports in declaration order, so the node lists of the instance read as
// in[3:0] and out[170:0], most significant bit first.
//
// | bits        | signal          | delay  |
// |-------------|-----------------|--------|
// | in[3]       | clk             |        |
// | in[2]       | calibrate       |        |
// | in[1]       | rst_n           |        |
// | in[0]       | q               |        |
// | out[170]    | sample          | 0.2 ns |
// | out[169]    | comp_clk        | 0.2 ns |
// | out[168:97] | hi[71:0]        | 1.6 ns |
// | out[96:25]  | lo[71:0]        | 1.6 ns |
// | out[24:15]  | code[9:0]       | 0.2 ns |
// | out[14:3]   | code_fine[11:0] | 0.2 ns |
// | out[2]      | valid           | 0.2 ns |
// | out[1]      | swapped         | 0.2 ns |
// | out[0]      | calibrating     | 0.2 ns |
//
// | port | bits of out |
// |------|-------------|
// | out5 | [170:160]   |
// | out4 | [159:128]   |
// | out3 | [127:96]    |
// | out2 | [95:64]     |
// | out1 | [63:32]     |
// | out0 | [31:0]      |

module sar_controller_cosim (
  input  wire [3:0]  in,
  output wire [10:0] out5,
  output wire [31:0] out4,
  output wire [31:0] out3,
  output wire [31:0] out2,
  output wire [31:0] out1,
  output wire [31:0] out0
);

  wire        sample;
  wire        comp_clk;
  wire [71:0] hi;
  wire [71:0] lo;
  wire [9:0]  code;
  wire [11:0] code_fine;
  wire        valid;
  wire        swapped;
  wire        calibrating;

  sar_controller controller (
    .clk(in[3]),
    .calibrate(in[2]),
    .rst_n(in[1]),
    .limit_load(1'b0),
    .limit(19'd0),
    .q(in[0]),
    .sample(sample),
    .comp_clk(comp_clk),
    .hi(hi),
    .lo(lo),
    .code(code),
    .code_fine(code_fine),
    .valid(valid),
    .swapped(swapped),
    .calibrating(calibrating),
    .frozen()
  );

  // delay as the routed cells
  wire [71:0] hi_routed;
  wire [71:0] lo_routed;
  wire [26:0] other_routed;

  assign #1.6 hi_routed = hi;
  assign #1.6 lo_routed = lo;
  assign #0.2 other_routed = {sample, comp_clk, code, code_fine, valid, swapped, calibrating};

  // pack the words
  wire [170:0] out;

  assign out = {other_routed[26:25], hi_routed, lo_routed, other_routed[24:0]};
  assign {out5, out4, out3, out2, out1, out0} = out;

  // Record each code for the bench's post script, one line a code:
  // time_ns code swapped calibrating code_fine
  integer record;

  initial record = $fopen("codes.txt", "w");

  always @(posedge valid) begin
    #0.1 $fwrite(record, "%0.3f %0d %0d %0d %0d\n", $realtime, code, swapped, calibrating, code_fine);
    $fflush(record);
  end

endmodule
