* frame: end-to-end resistance of the supply bands of sf_tap and sf_fill

* The bands are one node each in the extracted netlist, so the post script
* computes their resistance from the drawn GDS of the cells that this deck holds.
vtap vdd_tap 0 {vdd}
vfill vdd_fill 0 {vdd}
xtap vdd_tap 0 sf_tap
xfill vdd_fill 0 sf_fill

.control
set num_threads=1
op
.endc
.end
