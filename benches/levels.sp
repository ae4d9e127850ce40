* levels: DC output levels with 10 uA drawn from Y when high and pushed into Y when low

* SUPPLIES
vhigh high 0 {vdd}
vinv vdd_inv 0 {vdd}
vcmos vdd_cmos 0 {vdd}
vstock vdd_stock 0 {vdd}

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
.endc
.end
