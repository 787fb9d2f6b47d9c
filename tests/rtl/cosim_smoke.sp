SAR controller co-simulation smoke test

* The path is relative to the repository root. ngspice lowercases the string, so the path
* must not hold capitals.
.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/sar_cosim.vvp"] delay=1p

* controller, node lists most significant bit first
actl [clk_d calibrate_d rst_n_d q_d]
+ [
+ sample_d comp_clk_d hi71 hi70 hi69 hi68 hi67 hi66 hi65 hi64 hi63 hi62 hi61 hi60 hi59 hi58 hi57
+ hi56 hi55 hi54 hi53 hi52 hi51 hi50 hi49 hi48 hi47 hi46 hi45 hi44 hi43 hi42 hi41 hi40 hi39 hi38
+ hi37 hi36 hi35 hi34 hi33 hi32 hi31 hi30 hi29 hi28 hi27 hi26 hi25 hi24 hi23 hi22 hi21 hi20 hi19
+ hi18 hi17 hi16 hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo71 lo70
+ lo69 lo68 lo67 lo66 lo65 lo64 lo63 lo62 lo61 lo60 lo59 lo58 lo57 lo56 lo55 lo54 lo53 lo52 lo51
+ lo50 lo49 lo48 lo47 lo46 lo45 lo44 lo43 lo42 lo41 lo40 lo39 lo38 lo37 lo36 lo35 lo34 lo33 lo32
+ lo31 lo30 lo29 lo28 lo27 lo26 lo25 lo24 lo23 lo22 lo21 lo20 lo19 lo18 lo17 lo16 lo15 lo14 lo13
+ lo12 lo11 lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ valid_d swapped_d calibrating_d
+ ] ctl

* clock, reset and mode
vclk clk 0 pulse(0 1.2 0 100p 100p 15.525n 31.25n)
vrst rst_n 0 pwl(0 0 40n 0 40.1n 1.2)
vcal calibrate 0 0

* Comparator input. The differential voltage is positive in odd decision cycles and negative in
* even ones, so the decisions read 1010101010 and the code must be 682. The first frame starts
* at 62.5 ns and decision 1 is taken in the cycle from 187.5 ns.
vtopp topp 0 pwl(0 0.49 180n 0.49 180.1n 0.51 211.25n 0.51 211.35n 0.49 242.5n 0.49) r=180n
vtopn topn 0 0.5

* digital inputs
ain [clk calibrate rst_n] [clk_d calibrate_d rst_n_d] input_bridge
acomp [%vd(topp topn)] [q_d] comparator
.model input_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p

* probed outputs
aout [sample_d comp_clk_d valid_d hi36 lo0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [sample comp_clk valid hi36_a lo0_a c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] output_bridge
afine [fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

* codes as numbers
bcode code 0 v = (512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) +
+ 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / 1.2
bfine code_fine 0 v = (2048*v(f11) + 1024*v(f10) + 512*v(f9) + 256*v(f8) + 128*v(f7) + 64*v(f6) +
+ 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / 1.2

.control
save clk sample comp_clk valid hi36_a lo0_a code code_fine
tran 50p 600n
meas tran code find v(code) when v(valid)=0.6 fall=1
meas tran code_fine find v(code_fine) when v(valid)=0.6 fall=1
meas tran sample_delay trig v(clk) val=0.6 td=150n fall=1 targ v(sample) val=0.6 fall=1
meas tran comp_clk_delay trig v(clk) val=0.6 td=180n rise=1 targ v(comp_clk) val=0.6 rise=1
meas tran hi_delay trig v(clk) val=0.6 td=190n fall=1 targ v(hi36_a) val=0.6 td=190n rise=1
meas tran lo_delay trig v(clk) val=0.6 td=190n fall=1 targ v(lo0_a) val=0.6 td=190n rise=1
meas tran comp_clk_rise_10 when v(comp_clk)=0.6 rise=10
.endc

.end
