* rows: standby VDD current of each abutment row with every input held

* SUPPLIES, ONE PER ROW
vfill vdd_fill 0 {vdd}
vtap vdd_tap 0 {vdd}
vinv vdd_inv 0 {vdd}
vcmos vdd_cmos 0 {vdd}
vnand vdd_nand 0 {vdd}
vnandcmos vdd_nandcmos 0 {vdd}
vdfrbp vdd_dfrbp 0 {vdd}
vdfrbpcmos vdd_dfrbpcmos 0 {vdd}
vhigh high 0 {vdd}

* ROWS, INPUTS HELD LOW AND HIGH IN TURN
xfill vdd_fill 0 sf_row_fill
xtap vdd_tap 0 sf_row_tap
xinv 0 y1 high y2 0 y3 high y4 vdd_inv 0 sf_row_inv_4
xcmos 0 z1 high z2 0 z3 high z4 vdd_cmos 0 sf_row_inv_4_cmos

* NAND2 ROWS, INPUTS A B = 00, 01, 10, 11 FROM THE LEFT
xnand 0 0 u1 0 high u2 high 0 u3 high high u4 vdd_nand 0 sf_row_nand2_4
xnandcmos 0 0 w1 0 high w2 high 0 w3 high high w4 vdd_nandcmos 0 sf_row_nand2_4_cmos

* REGISTER INPUTS
* RESET_B is low from 1 to 2 ns and CLK rises at 4 ns. The clock of the CLK-low states falls again at 7 ns.
vreset reset 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd})
vclk1 clk1 0 pwl(0 0 4n 0 4.05n {vdd})
vclk0 clk0 0 pwl(0 0 4n 0 4.05n {vdd} 7n {vdd} 7.05n 0)

* REGISTER ROWS, Q = 0 1 0 1 FROM THE LEFT, CLK HELD HIGH IN THE FIRST TWO AND LOW IN THE OTHERS
xdfrbp clk1 0 reset r1 rn1 clk1 high reset r2 rn2 clk0 0 reset r3 rn3 clk0 high reset r4 rn4 vdd_dfrbp 0 sf_row_dfrbp_4
xdfrbpcmos clk1 0 reset s1 sn1 clk1 high reset s2 sn2 clk0 0 reset s3 sn3 clk0 high reset s4 sn4 vdd_dfrbpcmos 0 sf_row_dfrbp_4_cmos

.control
set num_threads=1
* The register rows take their states in this transient and hold them for 200 us, as in the
* leakage bench. The other rows are read at its end too, where their currents agree with an op
* analysis to 2e-4 of their value.
option method=gear
tran 10p 200u 0 1u
let last = length(time) - 1

* LATCH NODES ON THEIR RAILS
* A register row whose latch node ends more than 0.1 VDD from the rail of its stored value is not in
* a set state, so the node is named and ngspice quits with an error before any current is printed.
* The nodes are named in full, as in the schematic, so that sign-off can find them in the extracted
* rows. A node that cannot be read stays at mid-rail and voids the run too.
let dfrbp_1_m1 = v(xdfrbp.x1.m1)
let dfrbp_1_m2 = v(xdfrbp.x1.m2)
let dfrbp_1_sl = v(xdfrbp.x1.sl)
let dfrbp_1_sb = v(xdfrbp.x1.sb)
let dfrbp_2_m1 = v(xdfrbp.x2.m1)
let dfrbp_2_m2 = v(xdfrbp.x2.m2)
let dfrbp_2_sl = v(xdfrbp.x2.sl)
let dfrbp_2_sb = v(xdfrbp.x2.sb)
let dfrbp_3_m1 = v(xdfrbp.x3.m1)
let dfrbp_3_m2 = v(xdfrbp.x3.m2)
let dfrbp_3_sl = v(xdfrbp.x3.sl)
let dfrbp_3_sb = v(xdfrbp.x3.sb)
let dfrbp_4_m1 = v(xdfrbp.x4.m1)
let dfrbp_4_m2 = v(xdfrbp.x4.m2)
let dfrbp_4_sl = v(xdfrbp.x4.sl)
let dfrbp_4_sb = v(xdfrbp.x4.sb)
let dfrbpcmos_1_m1 = v(xdfrbpcmos.x1.m1)
let dfrbpcmos_1_m2 = v(xdfrbpcmos.x1.m2)
let dfrbpcmos_1_sl = v(xdfrbpcmos.x1.sl)
let dfrbpcmos_1_sb = v(xdfrbpcmos.x1.sb)
let dfrbpcmos_2_m1 = v(xdfrbpcmos.x2.m1)
let dfrbpcmos_2_m2 = v(xdfrbpcmos.x2.m2)
let dfrbpcmos_2_sl = v(xdfrbpcmos.x2.sl)
let dfrbpcmos_2_sb = v(xdfrbpcmos.x2.sb)
let dfrbpcmos_3_m1 = v(xdfrbpcmos.x3.m1)
let dfrbpcmos_3_m2 = v(xdfrbpcmos.x3.m2)
let dfrbpcmos_3_sl = v(xdfrbpcmos.x3.sl)
let dfrbpcmos_3_sb = v(xdfrbpcmos.x3.sb)
let dfrbpcmos_4_m1 = v(xdfrbpcmos.x4.m1)
let dfrbpcmos_4_m2 = v(xdfrbpcmos.x4.m2)
let dfrbpcmos_4_sl = v(xdfrbpcmos.x4.sl)
let dfrbpcmos_4_sb = v(xdfrbpcmos.x4.sb)
let rail = v(high)[last]
let void = 0
foreach row dfrbp dfrbpcmos
  foreach node 1_m1 1_sl 2_m2 2_sb 3_m1 3_sl 4_m2 4_sb
    let level = 0.5 * rail
    let level = {$row}_{$node}[last]
    if level < 0.9 * rail
      echo "{$row}_$node is off its rail at $&level V"
      let void = void + 1
    end
  end
  foreach node 1_m2 1_sb 2_m1 2_sl 3_m2 3_sb 4_m1 4_sl
    let level = 0.5 * rail
    let level = {$row}_{$node}[last]
    if level > 0.1 * rail
      echo "{$row}_$node is off its rail at $&level V"
      let void = void + 1
    end
  end
end
if void > 0
  quit 1
end

* CURRENT AT THE END OF THE HOLD
let fill = abs(i(vfill)[last]) * 1e6
let tap = abs(i(vtap)[last]) * 1e6
let inv = abs(i(vinv)[last]) * 1e6
let cmos = abs(i(vcmos)[last]) * 1e6
let nand = abs(i(vnand)[last]) * 1e6
let nandcmos = abs(i(vnandcmos)[last]) * 1e6
let dfrbp = abs(i(vdfrbp)[last]) * 1e6
let dfrbpcmos = abs(i(vdfrbpcmos)[last]) * 1e6
echo "* sf_row_fill, sf_row_tap, sf_row_inv_4, sf_row_inv_4_cmos, sf_row_nand2_4, sf_row_nand2_4_cmos, sf_row_dfrbp_4, sf_row_dfrbp_4_cmos"
echo "idd_ua = $&fill"
echo "idd_ua = $&tap"
echo "idd_ua = $&inv"
echo "idd_ua = $&cmos"
echo "idd_ua = $&nand"
echo "idd_ua = $&nandcmos"
echo "idd_ua = $&dfrbp"
echo "idd_ua = $&dfrbpcmos"
.endc
.end
