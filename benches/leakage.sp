* leakage: standby supply current of sf_inv_4, sf_inv_4_cmos and sg13g2_inv_4 with A held low and high, of
* sf_nand2_4 and sf_nand2_4_cmos in all four input states, and of the registers in every state they hold

* SUPPLIES, ONE PER CELL AND STATE
vhigh high 0 {vdd}
vinv_a0 vdd_inv_a0 0 {vdd}
vinv_a1 vdd_inv_a1 0 {vdd}
vcmos_a0 vdd_cmos_a0 0 {vdd}
vcmos_a1 vdd_cmos_a1 0 {vdd}
vstock_a0 vdd_stock_a0 0 {vdd}
vstock_a1 vdd_stock_a1 0 {vdd}
vnand_a0b0 vdd_nand_a0b0 0 {vdd}
vnand_a0b1 vdd_nand_a0b1 0 {vdd}
vnand_a1b0 vdd_nand_a1b0 0 {vdd}
vnand_a1b1 vdd_nand_a1b1 0 {vdd}
vnandcmos_a0b0 vdd_nandcmos_a0b0 0 {vdd}
vnandcmos_a0b1 vdd_nandcmos_a0b1 0 {vdd}
vnandcmos_a1b0 vdd_nandcmos_a1b0 0 {vdd}
vnandcmos_a1b1 vdd_nandcmos_a1b1 0 {vdd}

* CELLS
xinv_a0 0 y_inv_a0 vdd_inv_a0 0 sf_inv_4
xinv_a1 high y_inv_a1 vdd_inv_a1 0 sf_inv_4
xcmos_a0 0 y_cmos_a0 vdd_cmos_a0 0 sf_inv_4_cmos
xcmos_a1 high y_cmos_a1 vdd_cmos_a1 0 sf_inv_4_cmos
xstock_a0 y_stock_a0 0 vdd_stock_a0 0 sg13g2_inv_4
xstock_a1 y_stock_a1 high vdd_stock_a1 0 sg13g2_inv_4
xnand_a0b0 0 0 y_nand_a0b0 vdd_nand_a0b0 0 sf_nand2_4
xnand_a0b1 0 high y_nand_a0b1 vdd_nand_a0b1 0 sf_nand2_4
xnand_a1b0 high 0 y_nand_a1b0 vdd_nand_a1b0 0 sf_nand2_4
xnand_a1b1 high high y_nand_a1b1 vdd_nand_a1b1 0 sf_nand2_4
xnandcmos_a0b0 0 0 y_nandcmos_a0b0 vdd_nandcmos_a0b0 0 sf_nand2_4_cmos
xnandcmos_a0b1 0 high y_nandcmos_a0b1 vdd_nandcmos_a0b1 0 sf_nand2_4_cmos
xnandcmos_a1b0 high 0 y_nandcmos_a1b0 vdd_nandcmos_a1b0 0 sf_nand2_4_cmos
xnandcmos_a1b1 high high y_nandcmos_a1b1 vdd_nandcmos_a1b1 0 sf_nand2_4_cmos

* REGISTER SUPPLIES, ONE PER CELL AND STATE
vdfrbp_q1clk1 vdd_dfrbp_q1clk1 0 {vdd}
vdfrbp_q1clk0 vdd_dfrbp_q1clk0 0 {vdd}
vdfrbp_q0clk1 vdd_dfrbp_q0clk1 0 {vdd}
vdfrbp_q0clk0 vdd_dfrbp_q0clk0 0 {vdd}
vdfrbpcmos_q1clk1 vdd_dfrbpcmos_q1clk1 0 {vdd}
vdfrbpcmos_q1clk0 vdd_dfrbpcmos_q1clk0 0 {vdd}
vdfrbpcmos_q0clk1 vdd_dfrbpcmos_q0clk1 0 {vdd}
vdfrbpcmos_q0clk0 vdd_dfrbpcmos_q0clk0 0 {vdd}
vdfrbpstock_q1clk1 vdd_dfrbpstock_q1clk1 0 {vdd}
vdfrbpstock_q1clk0 vdd_dfrbpstock_q1clk0 0 {vdd}
vdfrbpstock_q0clk1 vdd_dfrbpstock_q0clk1 0 {vdd}
vdfrbpstock_q0clk0 vdd_dfrbpstock_q0clk0 0 {vdd}

* REGISTER INPUTS
* RESET_B is low from 1 to 2 ns and CLK rises at 4 ns. The clock of the CLK-low states falls again at 7 ns.
vreset reset 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd})
vclk1 clk1 0 pwl(0 0 4n 0 4.05n {vdd})
vclk0 clk0 0 pwl(0 0 4n 0 4.05n {vdd} 7n {vdd} 7.05n 0)

* REGISTERS, D HELD AT THE STORED VALUE
* D is never moved to the other value. With CLK low the master would take it, and with CLK high it
* raises the twin's worst state by up to 4 percent and ours by about 1 percent, which lowers
* dfrbp_4_ratio, so leaving it out is the harder case for that row.
xdfrbp_q1clk1 clk1 high reset q_dfrbp_q1clk1 qn_dfrbp_q1clk1 vdd_dfrbp_q1clk1 0 sf_dfrbp_4
xdfrbp_q1clk0 clk0 high reset q_dfrbp_q1clk0 qn_dfrbp_q1clk0 vdd_dfrbp_q1clk0 0 sf_dfrbp_4
xdfrbp_q0clk1 clk1 0 reset q_dfrbp_q0clk1 qn_dfrbp_q0clk1 vdd_dfrbp_q0clk1 0 sf_dfrbp_4
xdfrbp_q0clk0 clk0 0 reset q_dfrbp_q0clk0 qn_dfrbp_q0clk0 vdd_dfrbp_q0clk0 0 sf_dfrbp_4
xdfrbpcmos_q1clk1 clk1 high reset q_dfrbpcmos_q1clk1 qn_dfrbpcmos_q1clk1 vdd_dfrbpcmos_q1clk1 0 sf_dfrbp_4_cmos
xdfrbpcmos_q1clk0 clk0 high reset q_dfrbpcmos_q1clk0 qn_dfrbpcmos_q1clk0 vdd_dfrbpcmos_q1clk0 0 sf_dfrbp_4_cmos
xdfrbpcmos_q0clk1 clk1 0 reset q_dfrbpcmos_q0clk1 qn_dfrbpcmos_q0clk1 vdd_dfrbpcmos_q0clk1 0 sf_dfrbp_4_cmos
xdfrbpcmos_q0clk0 clk0 0 reset q_dfrbpcmos_q0clk0 qn_dfrbpcmos_q0clk0 vdd_dfrbpcmos_q0clk0 0 sf_dfrbp_4_cmos
xdfrbpstock_q1clk1 q_dfrbpstock_q1clk1 qn_dfrbpstock_q1clk1 clk1 high reset vdd_dfrbpstock_q1clk1 0 sg13g2_dfrbp_1
xdfrbpstock_q1clk0 q_dfrbpstock_q1clk0 qn_dfrbpstock_q1clk0 clk0 high reset vdd_dfrbpstock_q1clk0 0 sg13g2_dfrbp_1
xdfrbpstock_q0clk1 q_dfrbpstock_q0clk1 qn_dfrbpstock_q0clk1 clk1 0 reset vdd_dfrbpstock_q0clk1 0 sg13g2_dfrbp_1
xdfrbpstock_q0clk0 q_dfrbpstock_q0clk0 qn_dfrbpstock_q0clk0 clk0 0 reset vdd_dfrbpstock_q0clk0 0 sg13g2_dfrbp_1

.control
set num_threads=1
* The registers take their states in this transient, and the gates are read at its end as well,
* where their currents agree with an op analysis to 2e-4 of their value. The keepers' stack nodes
* between off devices charge for tens of microseconds at 25 C, so the hold is 200 us. Gear
* integration is used because the trapezoidal rule keeps ringing from the CLK edges in the supply
* current of the CLK-low states.
option method=gear
tran 10p 200u 0 1u

* SUPPLY CURRENT OVER THE LAST 20 US
* a source that delivers current reads negative
foreach state inv_a0 inv_a1 cmos_a0 cmos_a1 stock_a0 stock_a1 nand_a0b0 nand_a0b1 nand_a1b0 nand_a1b1 nandcmos_a0b0 nandcmos_a0b1 nandcmos_a1b0 nandcmos_a1b1 dfrbp_q1clk1 dfrbp_q1clk0 dfrbp_q0clk1 dfrbp_q0clk0 dfrbpcmos_q1clk1 dfrbpcmos_q1clk0 dfrbpcmos_q0clk1 dfrbpcmos_q0clk0 dfrbpstock_q1clk1 dfrbpstock_q1clk0 dfrbpstock_q0clk1 dfrbpstock_q0clk0
  let supply = -i(v$state)
  meas tran idd_$state avg supply from=180u to=200u
end

* LATCH NODES AT THE END
foreach state dfrbp_q1clk1 dfrbp_q1clk0 dfrbp_q0clk1 dfrbp_q0clk0 dfrbpcmos_q1clk1 dfrbpcmos_q1clk0 dfrbpcmos_q0clk1 dfrbpcmos_q0clk0
  meas tran m1_$state find v(x{$state}.m1) at=200u
  meas tran m2_$state find v(x{$state}.m2) at=200u
  meas tran sl_$state find v(x{$state}.sl) at=200u
  meas tran sb_$state find v(x{$state}.sb) at=200u
end
* sg13g2_dfrbp_1 holds its master in net6 and net4 and its slave in net5 and net2
foreach state dfrbpstock_q1clk1 dfrbpstock_q1clk0 dfrbpstock_q0clk1 dfrbpstock_q0clk0
  meas tran net6_$state find v(x{$state}.net6) at=200u
  meas tran net4_$state find v(x{$state}.net4) at=200u
  meas tran net5_$state find v(x{$state}.net5) at=200u
  meas tran net2_$state find v(x{$state}.net2) at=200u
end
.endc
.end
