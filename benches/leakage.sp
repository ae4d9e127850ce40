* leakage: standby supply current of sf_inv_4, sf_inv_4_cmos and sg13g2_inv_4 with A held low and high, and of
* sf_nand2_4 and sf_nand2_4_cmos in all four input states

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

.control
set num_threads=1
op
* a source that delivers current reads negative
foreach state inv_a0 inv_a1 cmos_a0 cmos_a1 stock_a0 stock_a1
  let idd = -i(v$state)
  echo "idd_$state = $&idd"
end
foreach state nand_a0b0 nand_a0b1 nand_a1b0 nand_a1b1 nandcmos_a0b0 nandcmos_a0b1 nandcmos_a1b0 nandcmos_a1b1
  let idd = -i(v$state)
  echo "idd_$state = $&idd"
end
.endc
.end
