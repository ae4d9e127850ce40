* leakage: standby supply current of sf_inv_4, sf_inv_4_cmos and sg13g2_inv_4 with A held low and high

* SUPPLIES, ONE PER CELL AND STATE
vhigh high 0 {vdd}
vinv_a0 vdd_inv_a0 0 {vdd}
vinv_a1 vdd_inv_a1 0 {vdd}
vcmos_a0 vdd_cmos_a0 0 {vdd}
vcmos_a1 vdd_cmos_a1 0 {vdd}
vstock_a0 vdd_stock_a0 0 {vdd}
vstock_a1 vdd_stock_a1 0 {vdd}

* CELLS
xinv_a0 0 y_inv_a0 vdd_inv_a0 0 sf_inv_4
xinv_a1 high y_inv_a1 vdd_inv_a1 0 sf_inv_4
xcmos_a0 0 y_cmos_a0 vdd_cmos_a0 0 sf_inv_4_cmos
xcmos_a1 high y_cmos_a1 vdd_cmos_a1 0 sf_inv_4_cmos
xstock_a0 y_stock_a0 0 vdd_stock_a0 0 sg13g2_inv_4
xstock_a1 y_stock_a1 high vdd_stock_a1 0 sg13g2_inv_4

.control
set num_threads=1
op
* a source that delivers current reads negative
foreach state inv_a0 inv_a1 cmos_a0 cmos_a1 stock_a0 stock_a1
  let idd = -i(v$state)
  echo "idd_$state = $&idd"
end
.endc
.end
