* rows: standby VDD current of each abutment row with every input held

* SUPPLIES, ONE PER ROW
vfill vdd_fill 0 {vdd}
vtap vdd_tap 0 {vdd}
vinv vdd_inv 0 {vdd}
vcmos vdd_cmos 0 {vdd}
vnand vdd_nand 0 {vdd}
vnandcmos vdd_nandcmos 0 {vdd}
vhigh high 0 {vdd}

* ROWS, INPUTS HELD LOW AND HIGH IN TURN
xfill vdd_fill 0 sf_row_fill
xtap vdd_tap 0 sf_row_tap
xinv 0 y1 high y2 0 y3 high y4 vdd_inv 0 sf_row_inv_4
xcmos 0 z1 high z2 0 z3 high z4 vdd_cmos 0 sf_row_inv_4_cmos

* NAND2 ROWS, INPUTS A B = 00, 01, 10, 11 FROM THE LEFT
xnand 0 0 u1 0 high u2 high 0 u3 high high u4 vdd_nand 0 sf_row_nand2_4
xnandcmos 0 0 w1 0 high w2 high 0 w3 high high w4 vdd_nandcmos 0 sf_row_nand2_4_cmos

.control
set num_threads=1
op
let fill = abs(i(vfill)) * 1e6
let tap = abs(i(vtap)) * 1e6
let inv = abs(i(vinv)) * 1e6
let cmos = abs(i(vcmos)) * 1e6
let nand = abs(i(vnand)) * 1e6
let nandcmos = abs(i(vnandcmos)) * 1e6
echo "* sf_row_fill, sf_row_tap, sf_row_inv_4, sf_row_inv_4_cmos, sf_row_nand2_4, sf_row_nand2_4_cmos"
echo "idd_ua = $&fill"
echo "idd_ua = $&tap"
echo "idd_ua = $&inv"
echo "idd_ua = $&cmos"
echo "idd_ua = $&nand"
echo "idd_ua = $&nandcmos"
.endc
.end
