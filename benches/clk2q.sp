* clk2q: CLK to Q of sf_dfrbp_4, sf_dfrbp_4_cmos and sg13g2_dfrbp_1 into {cload}, with the energy per cycle, the idle clock and the reset cases

* SUPPLIES
* The drivers share vdd. Each register has its own source, so that its energy excludes them.
vdd vdd 0 {vdd}
vdfrbp vdd_dfrbp 0 {vdd}
vdfrbpcmos vdd_dfrbpcmos 0 {vdd}
vdfrbpstock vdd_dfrbpstock 0 {vdd}

* INPUTS, EACH THROUGH TWO SG13G2_INV_1 PER REGISTER
* CLK rises at 5 ns and every 20 ns after, and is high for 10 ns. The register's pin edges come
* about 0.1 ns later. D and RESET_B change only while nothing else does:
*   5 ns    D = 1: Q rises (rise delay, t90)
*  25 ns    D = 0 since 18 ns: Q falls (fall delay); 4 to 44 ns is one output cycle (energy)
*  45 ns    D = 1 since 38 ns: Q rises
*  65 ns    D = 1: Q held at 1 (idle clock, 64 to 84 ns; CLK pin charge)
*  85 ns    D = 0 since 78 ns: Q falls
* 105 ns    D = 0: Q held at 0 (idle clock, 104 to 124 ns)
* 125 ns    D = 1 since 118 ns: Q rises; RESET_B low from 128 to 132 ns while CLK is high
* 145 ns    Q rises again, the first rising CLK after that release
* 165 ns    Q rises again, after RESET_B was low from 158 to 162 ns while CLK was low
* 180.5 ns  RESET_B low until 198 ns, held across the CLK edges at 185 and 195 ns with D = 1
* 205 ns    Q rises again
* 220.5 ns  D = 0 since 218 ns, RESET_B low until 238 ns, across the CLK edges at 225 and 235 ns
* RESET_B is low from 0.5 to 2.5 ns as well, to set the first state in the transient.
vclk clk 0 pulse(0 {vdd} 5n 30p 30p 9.97n 20n)
vd d 0 pwl(0 {vdd} 18n {vdd} 18.03n 0 38n 0 38.03n {vdd} 78n {vdd} 78.03n 0 118n 0 118.03n {vdd}
+ 218n {vdd} 218.03n 0)
vrb rb 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 2.5n 0 2.53n {vdd} 128n {vdd} 128.03n 0 132n 0 132.03n {vdd}
+ 158n {vdd} 158.03n 0 162n 0 162.03n {vdd} 180.5n {vdd} 180.53n 0 198n 0 198.03n {vdd}
+ 220.5n {vdd} 220.53n 0 238n 0 238.03n {vdd})

* SF_DFRBP_4
xc1_dfrbp c1_dfrbp clk vdd 0 sg13g2_inv_1
xc2_dfrbp c2_dfrbp c1_dfrbp vdd 0 sg13g2_inv_1
vclk_dfrbp c2_dfrbp clk_dfrbp 0
xd1_dfrbp d1_dfrbp d vdd 0 sg13g2_inv_1
xd2_dfrbp d_dfrbp d1_dfrbp vdd 0 sg13g2_inv_1
xr1_dfrbp r1_dfrbp rb vdd 0 sg13g2_inv_1
xr2_dfrbp r2_dfrbp r1_dfrbp vdd 0 sg13g2_inv_1
vrb_dfrbp r2_dfrbp rb_dfrbp 0
xdfrbp clk_dfrbp d_dfrbp rb_dfrbp q_dfrbp qn_dfrbp vdd_dfrbp 0 sf_dfrbp_4
cl_dfrbp q_dfrbp 0 {cload}

* SF_DFRBP_4_CMOS
xc1_dfrbpcmos c1_dfrbpcmos clk vdd 0 sg13g2_inv_1
xc2_dfrbpcmos c2_dfrbpcmos c1_dfrbpcmos vdd 0 sg13g2_inv_1
vclk_dfrbpcmos c2_dfrbpcmos clk_dfrbpcmos 0
xd1_dfrbpcmos d1_dfrbpcmos d vdd 0 sg13g2_inv_1
xd2_dfrbpcmos d_dfrbpcmos d1_dfrbpcmos vdd 0 sg13g2_inv_1
xr1_dfrbpcmos r1_dfrbpcmos rb vdd 0 sg13g2_inv_1
xr2_dfrbpcmos r2_dfrbpcmos r1_dfrbpcmos vdd 0 sg13g2_inv_1
vrb_dfrbpcmos r2_dfrbpcmos rb_dfrbpcmos 0
xdfrbpcmos clk_dfrbpcmos d_dfrbpcmos rb_dfrbpcmos q_dfrbpcmos qn_dfrbpcmos vdd_dfrbpcmos 0 sf_dfrbp_4_cmos
cl_dfrbpcmos q_dfrbpcmos 0 {cload}

* SG13G2_DFRBP_1
xc1_dfrbpstock c1_dfrbpstock clk vdd 0 sg13g2_inv_1
xc2_dfrbpstock c2_dfrbpstock c1_dfrbpstock vdd 0 sg13g2_inv_1
vclk_dfrbpstock c2_dfrbpstock clk_dfrbpstock 0
xd1_dfrbpstock d1_dfrbpstock d vdd 0 sg13g2_inv_1
xd2_dfrbpstock d_dfrbpstock d1_dfrbpstock vdd 0 sg13g2_inv_1
xr1_dfrbpstock r1_dfrbpstock rb vdd 0 sg13g2_inv_1
xr2_dfrbpstock r2_dfrbpstock r1_dfrbpstock vdd 0 sg13g2_inv_1
vrb_dfrbpstock r2_dfrbpstock rb_dfrbpstock 0
xdfrbpstock q_dfrbpstock qn_dfrbpstock clk_dfrbpstock d_dfrbpstock rb_dfrbpstock vdd_dfrbpstock 0 sg13g2_dfrbp_1
cl_dfrbpstock q_dfrbpstock 0 {cload}

* SCHEMATIC RUN AND KIT PAIRS
* The post script runs this deck again with both registers and every kit cell from its schematic
* netlist, over the first two rising CLK edges, and adds sg13g2_dfrbp_1 followed by sg13g2_buf_8 and
* sg13g2_dfrbp_2 followed by sg13g2_buf_16, each wired as sg13g2_dfrbp_1 is here with the load on
* the buffer. The kit's schematic netlists carry no wiring, so the pairs are timed without it.

* KLU: the three runs at tt, side by side, took 35 s with it and 63 s with Sparse 1.3, with the same
* delays to 0.01 ps (two signoff sim runs on the cells of 8af51c7).
.option klu

.control
set num_threads=1
* The registers take their states in this transient, never from an operating point. Gear
* integration, as in the levels bench, keeps the latch nodes from ringing after the CLK edges.
option method=gear
* The largest step is 25 ps: with 20 ps, ngspice stops at ss with 'timestep too small' at the
* source's CLK edge at 75 ns, as it does with only the CLK drivers in the circuit.
tran 5p 240n 0 25p

* Each edge is printed as the time at which it crosses its level, and benches/timing.py takes
* the delays from them, so that it can refuse an edge out of its order.
foreach reg dfrbp dfrbpcmos dfrbpstock
  * CLK TO Q
  meas tran tclk1_$reg when v(clk_$reg)='0.5*vdd' rise=1
  meas tran tclk2_$reg when v(clk_$reg)='0.5*vdd' rise=2
  meas tran tclk3_$reg when v(clk_$reg)='0.5*vdd' rise=3
  meas tran tqr_$reg when v(q_$reg)='0.5*vdd' rise=1 from=3n
  meas tran tq90_$reg when v(q_$reg)='0.9*vdd' rise=1 from=3n
  meas tran tqf_$reg when v(q_$reg)='0.5*vdd' fall=1 from=3n
  * ENERGY: the register's own supply over one output cycle and over each idle clock cycle
  meas tran qdd_$reg integ i(v$reg) from=4n to=44n
  meas tran qidle1_$reg integ i(v$reg) from=64n to=84n
  meas tran qidle0_$reg integ i(v$reg) from=104n to=124n
  * Q at the end of the idle cycles that start with the rising edges at 65 and 105 ns
  meas tran q65_$reg find v(q_$reg) at=84n
  meas tran q105_$reg find v(q_$reg) at=124n
  * CLK PIN CHARGE over the rising edge at 65 ns and the falling edge at 75 ns, before D moves at 78 ns
  meas tran qclkr_$reg integ i(vclk_$reg) from=64.5n to=74.5n
  meas tran qclkf_$reg integ i(vclk_$reg) from=74.5n to=77.5n
  * RESET_B PIN CHARGE over the edges of the CLK-low reset
  meas tran qrbf_$reg integ i(vrb_$reg) from=157n to=160n
  meas tran qrbr_$reg integ i(vrb_$reg) from=160n to=163n
end

* RESET WITH CLK HIGH AND WITH CLK LOW
foreach reg dfrbp dfrbpcmos
  meas tran thigh_$reg find v(q_$reg) at=127.9n
  meas tran trbf1_$reg when v(rb_$reg)='0.5*vdd' fall=1 from=120n
  meas tran tclr1_$reg when v(q_$reg)='0.1*vdd' fall=1 from=120n
  meas tran trbr1_$reg when v(rb_$reg)='0.5*vdd' rise=1 from=120n
  meas tran tclk7_$reg when v(clk_$reg)='0.5*vdd' rise=1 from=140n
  meas tran qmax1_$reg max v(q_$reg) from=132.5n to=145n
  meas tran qend1_$reg find v(q_$reg) at=154.9n
  meas tran qlow1_$reg find v(q_$reg) at=132n
  meas tran tclkf8_$reg when v(clk_$reg)='0.5*vdd' fall=1 from=150n
  meas tran trbf2_$reg when v(rb_$reg)='0.5*vdd' fall=1 from=150n
  meas tran tclr2_$reg when v(q_$reg)='0.1*vdd' fall=1 from=150n
  meas tran trbr2_$reg when v(rb_$reg)='0.5*vdd' rise=1 from=150n
  meas tran tclk9_$reg when v(clk_$reg)='0.5*vdd' rise=1 from=163n
  meas tran qmax2_$reg max v(q_$reg) from=162.5n to=165n
  meas tran qend2_$reg find v(q_$reg) at=180n
  meas tran qlow2_$reg find v(q_$reg) at=162n
end

* G OF THE LEAD-GATE STAGE: its fall after RESET_B falls with CLK high, and its highest value from
* 2 ns into each reset to the next rising CLK
meas tran tgf1_dfrbp when v(xdfrbp.G)='0.5*vdd' fall=1 from=127.9n
meas tran gmax1_dfrbp max v(xdfrbp.G) from=130n to=145n
meas tran gmax2_dfrbp max v(xdfrbp.G) from=160n to=165n

* CLK TO S, the core's own delay: S falls as Q rises and rises as Q falls
meas tran tsf_dfrbp when v(xdfrbp.S)='0.5*vdd' fall=1 from=3n
meas tran tsr_dfrbp when v(xdfrbp.S)='0.5*vdd' rise=1 from=3n
meas tran tsf_dfrbpcmos when v(xdfrbpcmos.S)='0.5*vdd' fall=1 from=3n
meas tran tsr_dfrbpcmos when v(xdfrbpcmos.S)='0.5*vdd' rise=1 from=3n

* RESET_B HELD ACROSS CLK, with D = 1 (h1) and D = 0 (h0)
* Q and Q_N are read from 4 ns after RESET_B falls at the source, when the clear has settled, to
* its release at the source: 184.5 to 198 ns and 224.5 to 238 ns.
foreach reg dfrbp dfrbpcmos
  meas tran trbfh1_$reg when v(rb_$reg)='0.5*vdd' fall=1 from=180n
  meas tran tclkh1_$reg when v(clk_$reg)='0.5*vdd' rise=1 from=180n
  meas tran tclkfh1_$reg when v(clk_$reg)='0.5*vdd' fall=1 from=180n
  meas tran trbrh1_$reg when v(rb_$reg)='0.5*vdd' rise=1 from=180n
  meas tran qmaxh1_$reg max v(q_$reg) from=184.5n to=198n
  meas tran qnminh1_$reg min v(qn_$reg) from=184.5n to=198n
  meas tran qpreh0_$reg find v(q_$reg) at=217.9n
  meas tran trbfh0_$reg when v(rb_$reg)='0.5*vdd' fall=1 from=220n
  meas tran tclkh0_$reg when v(clk_$reg)='0.5*vdd' rise=1 from=220n
  meas tran tclkfh0_$reg when v(clk_$reg)='0.5*vdd' fall=1 from=220n
  meas tran trbrh0_$reg when v(rb_$reg)='0.5*vdd' rise=1 from=220n
  meas tran qmaxh0_$reg max v(q_$reg) from=224.5n to=238n
  meas tran qnminh0_$reg min v(qn_$reg) from=224.5n to=238n
end
.endc
.end
