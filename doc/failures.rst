Design failures
===============

Each failure met while building dabsarcal, with its cause and the fix that was taken.

d_cosim ports wider than 32 bits
--------------------------------

A single 155-bit output vector of the controller's co-simulation wrapper never toggled in ngspice. Icarus's side of d_cosim carries one 32-bit word a port: a 33-bit port lost its low bit and a 40-bit port never moved. The wrapper now splits its outputs into five ports of at most 32 bits, declared most significant first, which d_cosim joins into one node list in declaration order.

sim_args path in lower case
---------------------------

ngspice lowers the case of the path in d_cosim's sim_args. A compiled image in a folder with capitals gave "Unable to open input file", after which d_cosim reported no ports and the run went on with dead outputs. Paths to the image must be lower case, and the benches say so.

$isunknown over wide concatenations in Icarus
---------------------------------------------

In Icarus 13, ``$isunknown`` over the 155-bit output concatenation returned 1 while every part returned 0, which gave hundreds of false failures in the reset test. The testbench checks each output on its own with an XOR reduction.

Reset that never fired in the testbench
---------------------------------------

Setting ``rst_n`` to 0 in its declaration makes no falling edge, so the asynchronous reset did not act and every output stayed unknown. The testbench now drives ``rst_n`` from x to 0 in its initial block.

Weight registers rejected by the front ends
-------------------------------------------

Yosys's read_slang rejected a weight block that only reset wrote ("simple if-else pattern expected"), and Icarus rejected assigning the whole array at once. The weights are held by an explicit loop, one element at a time, until the update logic is added.
