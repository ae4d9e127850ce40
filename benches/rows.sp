* rows: standby VDD current of each abutment row with every input held

* SUPPLIES, ONE PER ROW
vfill vdd_fill 0 {vdd}
vtap vdd_tap 0 {vdd}
vinv vdd_inv 0 {vdd}
vcmos vdd_cmos 0 {vdd}
vhigh high 0 {vdd}

* ROWS, INPUTS HELD LOW AND HIGH IN TURN
xfill vdd_fill 0 sf_row_fill
xtap vdd_tap 0 sf_row_tap
xinv 0 y1 high y2 0 y3 high y4 vdd_inv 0 sf_row_inv_4
xcmos 0 z1 high z2 0 z3 high z4 vdd_cmos 0 sf_row_inv_4_cmos

.control
op
let fill = abs(i(vfill)) * 1e6
let tap = abs(i(vtap)) * 1e6
let inv = abs(i(vinv)) * 1e6
let cmos = abs(i(vcmos)) * 1e6
echo "* sf_row_fill, sf_row_tap, sf_row_inv_4, sf_row_inv_4_cmos"
echo "idd_ua = $&fill"
echo "idd_ua = $&tap"
echo "idd_ua = $&inv"
echo "idd_ua = $&cmos"
.endc
.end
