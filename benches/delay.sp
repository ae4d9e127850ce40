* delay: sf_inv_4, sf_inv_4_cmos and sg13g2_inv_4 into {cload}, each driven through two sg13g2_inv_1

* SUPPLIES
* The drivers and receivers share vdd. Each cell under test has its own source, so that its
* energy excludes them.
vdd vdd 0 {vdd}
vinv vdd_inv 0 {vdd}
vcmos vdd_cmos 0 {vdd}
vstock vdd_stock 0 {vdd}

* INPUT
* A rises at about 1.1 ns and falls 10 ns later, long enough for 1 pF to settle at ss.
vin in 0 pulse(0 {vdd} 1n 30p 30p 9.97n 20n)

* SF_INV_4
xd1_inv d1_inv in vdd 0 sg13g2_inv_1
xd2_inv d2_inv d1_inv vdd 0 sg13g2_inv_1
va_inv d2_inv a_inv 0
xinv a_inv y_inv vdd_inv 0 sf_inv_4
cl_inv y_inv 0 {cload}
xr_inv r_inv y_inv vdd 0 sg13g2_inv_1
xrl_inv rl_inv r_inv vdd 0 sg13g2_inv_1

* SF_INV_4_CMOS
xd1_cmos d1_cmos in vdd 0 sg13g2_inv_1
xd2_cmos d2_cmos d1_cmos vdd 0 sg13g2_inv_1
va_cmos d2_cmos a_cmos 0
xcmos a_cmos y_cmos vdd_cmos 0 sf_inv_4_cmos
cl_cmos y_cmos 0 {cload}
xr_cmos r_cmos y_cmos vdd 0 sg13g2_inv_1
xrl_cmos rl_cmos r_cmos vdd 0 sg13g2_inv_1

* SG13G2_INV_4
xd1_stock d1_stock in vdd 0 sg13g2_inv_1
xd2_stock d2_stock d1_stock vdd 0 sg13g2_inv_1
va_stock d2_stock a_stock 0
xstock y_stock a_stock vdd_stock 0 sg13g2_inv_4
cl_stock y_stock 0 {cload}
xr_stock r_stock y_stock vdd 0 sg13g2_inv_1
xrl_stock rl_stock r_stock vdd 0 sg13g2_inv_1

.tran 5p 21n

* MEASURES
* Delays run from A at 50 percent. t90 runs from A falling to Y rising through 90 percent.
* The charge into A over each edge gives the input capacitance, and the charge from the
* cell's own source over the whole period gives its energy per output cycle.
.meas tran tfall_inv trig v(a_inv) val='0.5*vdd' rise=1 targ v(y_inv) val='0.5*vdd' fall=1
.meas tran trise_inv trig v(a_inv) val='0.5*vdd' fall=1 targ v(y_inv) val='0.5*vdd' rise=1
.meas tran t90_inv trig v(a_inv) val='0.5*vdd' fall=1 targ v(y_inv) val='0.9*vdd' rise=1
.meas tran slewf_inv trig v(y_inv) val='0.9*vdd' fall=1 targ v(y_inv) val='0.1*vdd' fall=1
.meas tran slewr_inv trig v(y_inv) val='0.1*vdd' rise=1 targ v(y_inv) val='0.9*vdd' rise=1
.meas tran rcvr_inv trig v(a_inv) val='0.5*vdd' rise=1 targ v(r_inv) val='0.5*vdd' rise=1
.meas tran rcvf_inv trig v(a_inv) val='0.5*vdd' fall=1 targ v(r_inv) val='0.5*vdd' fall=1
.meas tran qa_rise_inv integ i(va_inv) from=0.5n to=10.5n
.meas tran qa_fall_inv integ i(va_inv) from=10.5n to=20.5n
.meas tran qdd_inv integ i(vinv) from=0.5n to=20.5n

.meas tran tfall_cmos trig v(a_cmos) val='0.5*vdd' rise=1 targ v(y_cmos) val='0.5*vdd' fall=1
.meas tran trise_cmos trig v(a_cmos) val='0.5*vdd' fall=1 targ v(y_cmos) val='0.5*vdd' rise=1
.meas tran t90_cmos trig v(a_cmos) val='0.5*vdd' fall=1 targ v(y_cmos) val='0.9*vdd' rise=1
.meas tran slewf_cmos trig v(y_cmos) val='0.9*vdd' fall=1 targ v(y_cmos) val='0.1*vdd' fall=1
.meas tran slewr_cmos trig v(y_cmos) val='0.1*vdd' rise=1 targ v(y_cmos) val='0.9*vdd' rise=1
.meas tran rcvr_cmos trig v(a_cmos) val='0.5*vdd' rise=1 targ v(r_cmos) val='0.5*vdd' rise=1
.meas tran rcvf_cmos trig v(a_cmos) val='0.5*vdd' fall=1 targ v(r_cmos) val='0.5*vdd' fall=1
.meas tran qa_rise_cmos integ i(va_cmos) from=0.5n to=10.5n
.meas tran qa_fall_cmos integ i(va_cmos) from=10.5n to=20.5n
.meas tran qdd_cmos integ i(vcmos) from=0.5n to=20.5n

.meas tran tfall_stock trig v(a_stock) val='0.5*vdd' rise=1 targ v(y_stock) val='0.5*vdd' fall=1
.meas tran trise_stock trig v(a_stock) val='0.5*vdd' fall=1 targ v(y_stock) val='0.5*vdd' rise=1
.meas tran t90_stock trig v(a_stock) val='0.5*vdd' fall=1 targ v(y_stock) val='0.9*vdd' rise=1
.meas tran slewf_stock trig v(y_stock) val='0.9*vdd' fall=1 targ v(y_stock) val='0.1*vdd' fall=1
.meas tran slewr_stock trig v(y_stock) val='0.1*vdd' rise=1 targ v(y_stock) val='0.9*vdd' rise=1
.meas tran rcvr_stock trig v(a_stock) val='0.5*vdd' rise=1 targ v(r_stock) val='0.5*vdd' rise=1
.meas tran rcvf_stock trig v(a_stock) val='0.5*vdd' fall=1 targ v(r_stock) val='0.5*vdd' fall=1
.meas tran qa_rise_stock integ i(va_stock) from=0.5n to=10.5n
.meas tran qa_fall_stock integ i(va_stock) from=10.5n to=20.5n
.meas tran qdd_stock integ i(vstock) from=0.5n to=20.5n
.control
set num_threads=1
run
.endc
.end
