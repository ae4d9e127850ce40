* levels: output levels with 10 uA drawn from the output when high and pushed into it when low

* SUPPLIES
vhigh high 0 {vdd}
vinv vdd_inv 0 {vdd}
vcmos vdd_cmos 0 {vdd}
vstock vdd_stock 0 {vdd}
vnand vdd_nand 0 {vdd}
vnandcmos vdd_nandcmos 0 {vdd}

* Y HIGH, 10 UA DRAWN
xinv_h 0 yh_inv vdd_inv 0 sf_inv_4
xcmos_h 0 yh_cmos vdd_cmos 0 sf_inv_4_cmos
xstock_h yh_stock 0 vdd_stock 0 sg13g2_inv_4
ih_inv yh_inv 0 10u
ih_cmos yh_cmos 0 10u
ih_stock yh_stock 0 10u

* Y LOW, 10 UA PUSHED IN
xinv_l high yl_inv vdd_inv 0 sf_inv_4
xcmos_l high yl_cmos vdd_cmos 0 sf_inv_4_cmos
xstock_l yl_stock high vdd_stock 0 sg13g2_inv_4
il_inv 0 yl_inv 10u
il_cmos 0 yl_cmos 10u
il_stock 0 yl_stock 10u

* NAND2 Y HIGH, 10 UA DRAWN, INPUTS A B = 00, 01, 10
xnand_a0b0 0 0 y_nand_a0b0 vdd_nand 0 sf_nand2_4
xnand_a0b1 0 high y_nand_a0b1 vdd_nand 0 sf_nand2_4
xnand_a1b0 high 0 y_nand_a1b0 vdd_nand 0 sf_nand2_4
xnandcmos_a0b0 0 0 y_nandcmos_a0b0 vdd_nandcmos 0 sf_nand2_4_cmos
xnandcmos_a0b1 0 high y_nandcmos_a0b1 vdd_nandcmos 0 sf_nand2_4_cmos
xnandcmos_a1b0 high 0 y_nandcmos_a1b0 vdd_nandcmos 0 sf_nand2_4_cmos
ih_nand_a0b0 y_nand_a0b0 0 10u
ih_nand_a0b1 y_nand_a0b1 0 10u
ih_nand_a1b0 y_nand_a1b0 0 10u
ih_nandcmos_a0b0 y_nandcmos_a0b0 0 10u
ih_nandcmos_a0b1 y_nandcmos_a0b1 0 10u
ih_nandcmos_a1b0 y_nandcmos_a1b0 0 10u

* NAND2 Y LOW, 10 UA PUSHED IN, INPUTS A B = 11
xnand_a1b1 high high y_nand_a1b1 vdd_nand 0 sf_nand2_4
xnandcmos_a1b1 high high y_nandcmos_a1b1 vdd_nandcmos 0 sf_nand2_4_cmos
il_nand_a1b1 0 y_nand_a1b1 10u
il_nandcmos_a1b1 0 y_nandcmos_a1b1 10u

* REGISTER SUPPLIES AND INPUTS
* RESET_B is low from 1 to 2 ns and CLK rises at 4 ns. The clock of the CLK-low states falls again at 7 ns.
vdfrbp vdd_dfrbp 0 {vdd}
vdfrbpcmos vdd_dfrbpcmos 0 {vdd}
vreset reset 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd})
vclk1 clk1 0 pwl(0 0 4n 0 4.05n {vdd})
vclk0 clk0 0 pwl(0 0 4n 0 4.05n {vdd} 7n {vdd} 7.05n 0)

* REGISTERS, Q HIGH, 10 UA DRAWN
xdfrbp_q1clk1 clk1 high reset q_dfrbp_q1clk1 qn_dfrbp_q1clk1 vdd_dfrbp 0 sf_dfrbp_4
xdfrbp_q1clk0 clk0 high reset q_dfrbp_q1clk0 qn_dfrbp_q1clk0 vdd_dfrbp 0 sf_dfrbp_4
xdfrbpcmos_q1clk1 clk1 high reset q_dfrbpcmos_q1clk1 qn_dfrbpcmos_q1clk1 vdd_dfrbpcmos 0 sf_dfrbp_4_cmos
xdfrbpcmos_q1clk0 clk0 high reset q_dfrbpcmos_q1clk0 qn_dfrbpcmos_q1clk0 vdd_dfrbpcmos 0 sf_dfrbp_4_cmos
ih_dfrbp_q1clk1 q_dfrbp_q1clk1 0 10u
ih_dfrbp_q1clk0 q_dfrbp_q1clk0 0 10u
ih_dfrbpcmos_q1clk1 q_dfrbpcmos_q1clk1 0 10u
ih_dfrbpcmos_q1clk0 q_dfrbpcmos_q1clk0 0 10u

* REGISTERS, Q LOW, 10 UA PUSHED IN
xdfrbp_q0clk1 clk1 0 reset q_dfrbp_q0clk1 qn_dfrbp_q0clk1 vdd_dfrbp 0 sf_dfrbp_4
xdfrbp_q0clk0 clk0 0 reset q_dfrbp_q0clk0 qn_dfrbp_q0clk0 vdd_dfrbp 0 sf_dfrbp_4
xdfrbpcmos_q0clk1 clk1 0 reset q_dfrbpcmos_q0clk1 qn_dfrbpcmos_q0clk1 vdd_dfrbpcmos 0 sf_dfrbp_4_cmos
xdfrbpcmos_q0clk0 clk0 0 reset q_dfrbpcmos_q0clk0 qn_dfrbpcmos_q0clk0 vdd_dfrbpcmos 0 sf_dfrbp_4_cmos
il_dfrbp_q0clk1 0 q_dfrbp_q0clk1 10u
il_dfrbp_q0clk0 0 q_dfrbp_q0clk0 10u
il_dfrbpcmos_q0clk1 0 q_dfrbpcmos_q0clk1 10u
il_dfrbpcmos_q0clk0 0 q_dfrbpcmos_q0clk0 10u

.control
set num_threads=1
* The registers take their states in this transient and are never left to an operating point. The
* gates are read at its end as well, where their outputs agree with an op analysis to 1e-6 V.
* Gear integration is used because the trapezoidal rule keeps ringing from the CLK edges in the
* latch nodes of the CLK-low states.
option method=gear
tran 10p 20n 0 0.5n

* LEVELS AT 20 NS
foreach state inv cmos stock
  meas tran high_$state find v(yh_$state) at=20n
  meas tran low_$state find v(yl_$state) at=20n
end
foreach state nand_a0b0 nand_a0b1 nand_a1b0 nandcmos_a0b0 nandcmos_a0b1 nandcmos_a1b0
  meas tran high_$state find v(y_$state) at=20n
end
meas tran low_nand_a1b1 find v(y_nand_a1b1) at=20n
meas tran low_nandcmos_a1b1 find v(y_nandcmos_a1b1) at=20n
foreach state dfrbp_q1clk1 dfrbp_q1clk0 dfrbpcmos_q1clk1 dfrbpcmos_q1clk0
  meas tran high_$state find v(q_$state) at=20n
end
foreach state dfrbp_q0clk1 dfrbp_q0clk0 dfrbpcmos_q0clk1 dfrbpcmos_q0clk0
  meas tran low_$state find v(q_$state) at=20n
end

* LATCH NODES
foreach state dfrbp_q1clk1 dfrbp_q1clk0 dfrbp_q0clk1 dfrbp_q0clk0 dfrbpcmos_q1clk1 dfrbpcmos_q1clk0 dfrbpcmos_q0clk1 dfrbpcmos_q0clk0
  meas tran m1_$state find v(x{$state}.m1) at=20n
  meas tran m2_$state find v(x{$state}.m2) at=20n
  meas tran sl_$state find v(x{$state}.sl) at=20n
  meas tran sb_$state find v(x{$state}.sb) at=20n
end
.endc
.end
