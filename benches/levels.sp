* levels: DC output levels with 10 uA drawn from Y when high and pushed into Y when low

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

.control
set num_threads=1
op
let high_inv = v(yh_inv)
let high_cmos = v(yh_cmos)
let high_stock = v(yh_stock)
let low_inv = v(yl_inv)
let low_cmos = v(yl_cmos)
let low_stock = v(yl_stock)
echo "high_inv = $&high_inv"
echo "high_cmos = $&high_cmos"
echo "high_stock = $&high_stock"
echo "low_inv = $&low_inv"
echo "low_cmos = $&low_cmos"
echo "low_stock = $&low_stock"
foreach state nand_a0b0 nand_a0b1 nand_a1b0 nandcmos_a0b0 nandcmos_a0b1 nandcmos_a1b0
  let level = v(y_$state)
  echo "high_$state = $&level"
end
let low_nand = v(y_nand_a1b1)
let low_nandcmos = v(y_nandcmos_a1b1)
echo "low_nand_a1b1 = $&low_nand"
echo "low_nandcmos_a1b1 = $&low_nandcmos"
.endc
.end
