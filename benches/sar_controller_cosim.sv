// SAR controller for d_cosim
`timescale 1ns/1ps

// The output is one 155-bit vector out[154:0], carried as five words because the Icarus
// shim of d_cosim in ngspice 45 moves at most 32 bits a port, and the bits of a wider port
// are lost or misplaced. d_cosim numbers the bits of every port from its most significant
// bit and joins the ports in declaration order, so the node lists of the instance read as
// in[3:0] and out[154:0], most significant bit first.
//
// | bits        | signal      | delay  |
// |-------------|-------------|--------|
// | in[3]       | clk         |        |
// | in[2]       | calibrate   |        |
// | in[1]       | rst_n       |        |
// | in[0]       | q           |        |
// | out[154]    | sample      | 0.2 ns |
// | out[153]    | comp_clk    | 0.2 ns |
// | out[152:83] | hi[69:0]    | 1.6 ns |
// | out[82:13]  | lo[69:0]    | 1.6 ns |
// | out[12:3]   | code[9:0]   | 0.2 ns |
// | out[2]      | valid       | 0.2 ns |
// | out[1]      | swapped     | 0.2 ns |
// | out[0]      | calibrating | 0.2 ns |
//
// | port | bits of out |
// |------|-------------|
// | out4 | [154:128]   |
// | out3 | [127:96]    |
// | out2 | [95:64]     |
// | out1 | [63:32]     |
// | out0 | [31:0]      |

module sar_controller_cosim (
  input  wire [3:0]  in,
  output wire [26:0] out4,
  output wire [31:0] out3,
  output wire [31:0] out2,
  output wire [31:0] out1,
  output wire [31:0] out0
);

  wire        sample;
  wire        comp_clk;
  wire [69:0] hi;
  wire [69:0] lo;
  wire [9:0]  code;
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
    .valid(valid),
    .swapped(swapped),
    .calibrating(calibrating),
    .frozen()
  );

  // delay as the routed cells
  wire [69:0] hi_routed;
  wire [69:0] lo_routed;
  wire [14:0] other_routed;

  assign #1.6 hi_routed = hi;
  assign #1.6 lo_routed = lo;
  assign #0.2 other_routed = {sample, comp_clk, code, valid, swapped, calibrating};

  // pack the words
  wire [154:0] out;

  assign out = {other_routed[14:13], hi_routed, lo_routed, other_routed[12:0]};
  assign {out4, out3, out2, out1, out0} = out;

  // record each code for the bench's post script
  integer record;

  initial record = $fopen("codes.txt", "w");

  always @(posedge valid) begin
    #0.1 $fwrite(record, "%0.3f %0d %0d %0d\n", $realtime, code, swapped, calibrating);
    $fflush(record);
  end

endmodule
