* delay: sf_inv_4, sf_inv_4_cmos, sg13g2_inv_4, sf_nand2_4 and sf_nand2_4_cmos into {cload}, and the
* first two into a 2 mm Metal4 line, each driven through two sg13g2_inv_1

* SUPPLIES
* The drivers and receivers share vdd. Each cell under test has its own source, so that its
* energy excludes them.
vdd vdd 0 {vdd}
vinv vdd_inv 0 {vdd}
vcmos vdd_cmos 0 {vdd}
vstock vdd_stock 0 {vdd}
vinvl vdd_invl 0 {vdd}
vcmosl vdd_cmosl 0 {vdd}
vnand_a vdd_nand_a 0 {vdd}
vnand_b vdd_nand_b 0 {vdd}
vnandcmos_a vdd_nandcmos_a 0 {vdd}
vnandcmos_b vdd_nandcmos_b 0 {vdd}
vhold hold 0 {vdd}   $ the NAND2 input that does not switch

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

* SF_NAND2_4, A SWITCHING
xd1_nand_a d1_nand_a in vdd 0 sg13g2_inv_1
xd2_nand_a d2_nand_a d1_nand_a vdd 0 sg13g2_inv_1
va_nand_a d2_nand_a a_nand_a 0
xnand_a a_nand_a hold y_nand_a vdd_nand_a 0 sf_nand2_4
cl_nand_a y_nand_a 0 {cload}
xr_nand_a r_nand_a y_nand_a vdd 0 sg13g2_inv_1
xrl_nand_a rl_nand_a r_nand_a vdd 0 sg13g2_inv_1

* SF_NAND2_4, B SWITCHING
xd1_nand_b d1_nand_b in vdd 0 sg13g2_inv_1
xd2_nand_b d2_nand_b d1_nand_b vdd 0 sg13g2_inv_1
vb_nand_b d2_nand_b b_nand_b 0
xnand_b hold b_nand_b y_nand_b vdd_nand_b 0 sf_nand2_4
cl_nand_b y_nand_b 0 {cload}
xr_nand_b r_nand_b y_nand_b vdd 0 sg13g2_inv_1
xrl_nand_b rl_nand_b r_nand_b vdd 0 sg13g2_inv_1

* SF_NAND2_4_CMOS, A SWITCHING
xd1_nandcmos_a d1_nandcmos_a in vdd 0 sg13g2_inv_1
xd2_nandcmos_a d2_nandcmos_a d1_nandcmos_a vdd 0 sg13g2_inv_1
va_nandcmos_a d2_nandcmos_a a_nandcmos_a 0
xnandcmos_a a_nandcmos_a hold y_nandcmos_a vdd_nandcmos_a 0 sf_nand2_4_cmos
cl_nandcmos_a y_nandcmos_a 0 {cload}
xr_nandcmos_a r_nandcmos_a y_nandcmos_a vdd 0 sg13g2_inv_1
xrl_nandcmos_a rl_nandcmos_a r_nandcmos_a vdd 0 sg13g2_inv_1

* SF_NAND2_4_CMOS, B SWITCHING
xd1_nandcmos_b d1_nandcmos_b in vdd 0 sg13g2_inv_1
xd2_nandcmos_b d2_nandcmos_b d1_nandcmos_b vdd 0 sg13g2_inv_1
vb_nandcmos_b d2_nandcmos_b b_nandcmos_b 0
xnandcmos_b hold b_nandcmos_b y_nandcmos_b vdd_nandcmos_b 0 sf_nand2_4_cmos
cl_nandcmos_b y_nandcmos_b 0 {cload}
xr_nandcmos_b r_nandcmos_b y_nandcmos_b vdd 0 sg13g2_inv_1
xrl_nandcmos_b rl_nandcmos_b r_nandcmos_b vdd 0 sg13g2_inv_1

* METAL4 LINE
* 2.0 mm of Metal4, 0.5 um wide, on the pad side, in 20 pi segments of 100 um. The values are
* RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST and EDGECAPACITANCE of LAYER Metal4 in the kit's
* libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, with the edge term counted on both edges.
.param rseg=20.6      $ 0.103 ohm/sq * 100 um / 0.5 um
.param cseg=9.447f    $ (8.94e-6 pF/um2 * 0.5 um + 2 * 4.5e-5 pF/um) * 100 um
.param cfar=0.2p      $ far-end load at every cload

.subckt m4seg near far
r1 near far {rseg}
c1 near 0 {cseg/2}
c2 far 0 {cseg/2}
.ends

.subckt m4line near far
x1 near n1 m4seg
x2 n1 n2 m4seg
x3 n2 n3 m4seg
x4 n3 n4 m4seg
x5 n4 n5 m4seg
x6 n5 n6 m4seg
x7 n6 n7 m4seg
x8 n7 n8 m4seg
x9 n8 n9 m4seg
x10 n9 n10 m4seg
x11 n10 n11 m4seg
x12 n11 n12 m4seg
x13 n12 n13 m4seg
x14 n13 n14 m4seg
x15 n14 n15 m4seg
x16 n15 n16 m4seg
x17 n16 n17 m4seg
x18 n17 n18 m4seg
x19 n18 n19 m4seg
x20 n19 far m4seg
.ends

* SF_INV_4 ON THE LINE
xd1_invl d1_invl in vdd 0 sg13g2_inv_1
xd2_invl a_invl d1_invl vdd 0 sg13g2_inv_1
xinvl a_invl y_invl vdd_invl 0 sf_inv_4
xline_invl y_invl far_invl m4line
cf_invl far_invl 0 {cfar}
xr_invl r_invl far_invl vdd 0 sg13g2_inv_1

* SF_INV_4_CMOS ON THE LINE
xd1_cmosl d1_cmosl in vdd 0 sg13g2_inv_1
xd2_cmosl a_cmosl d1_cmosl vdd 0 sg13g2_inv_1
xcmosl a_cmosl y_cmosl vdd_cmosl 0 sf_inv_4_cmos
xline_cmosl y_cmosl far_cmosl m4line
cf_cmosl far_cmosl 0 {cfar}
xr_cmosl r_cmosl far_cmosl vdd 0 sg13g2_inv_1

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

* NAND2 from its switching input, the other held high
.meas tran tfall_nand_a trig v(a_nand_a) val='0.5*vdd' rise=1 targ v(y_nand_a) val='0.5*vdd' fall=1
.meas tran trise_nand_a trig v(a_nand_a) val='0.5*vdd' fall=1 targ v(y_nand_a) val='0.5*vdd' rise=1
.meas tran t90_nand_a trig v(a_nand_a) val='0.5*vdd' fall=1 targ v(y_nand_a) val='0.9*vdd' rise=1
.meas tran slewf_nand_a trig v(y_nand_a) val='0.9*vdd' fall=1 targ v(y_nand_a) val='0.1*vdd' fall=1
.meas tran slewr_nand_a trig v(y_nand_a) val='0.1*vdd' rise=1 targ v(y_nand_a) val='0.9*vdd' rise=1
.meas tran rcvr_nand_a trig v(a_nand_a) val='0.5*vdd' rise=1 targ v(r_nand_a) val='0.5*vdd' rise=1
.meas tran rcvf_nand_a trig v(a_nand_a) val='0.5*vdd' fall=1 targ v(r_nand_a) val='0.5*vdd' fall=1
.meas tran qa_rise_nand_a integ i(va_nand_a) from=0.5n to=10.5n
.meas tran qa_fall_nand_a integ i(va_nand_a) from=10.5n to=20.5n
.meas tran qdd_nand_a integ i(vnand_a) from=0.5n to=20.5n

.meas tran tfall_nand_b trig v(b_nand_b) val='0.5*vdd' rise=1 targ v(y_nand_b) val='0.5*vdd' fall=1
.meas tran trise_nand_b trig v(b_nand_b) val='0.5*vdd' fall=1 targ v(y_nand_b) val='0.5*vdd' rise=1
.meas tran t90_nand_b trig v(b_nand_b) val='0.5*vdd' fall=1 targ v(y_nand_b) val='0.9*vdd' rise=1
.meas tran slewf_nand_b trig v(y_nand_b) val='0.9*vdd' fall=1 targ v(y_nand_b) val='0.1*vdd' fall=1
.meas tran slewr_nand_b trig v(y_nand_b) val='0.1*vdd' rise=1 targ v(y_nand_b) val='0.9*vdd' rise=1
.meas tran rcvr_nand_b trig v(b_nand_b) val='0.5*vdd' rise=1 targ v(r_nand_b) val='0.5*vdd' rise=1
.meas tran rcvf_nand_b trig v(b_nand_b) val='0.5*vdd' fall=1 targ v(r_nand_b) val='0.5*vdd' fall=1
.meas tran qb_rise_nand_b integ i(vb_nand_b) from=0.5n to=10.5n
.meas tran qb_fall_nand_b integ i(vb_nand_b) from=10.5n to=20.5n
.meas tran qdd_nand_b integ i(vnand_b) from=0.5n to=20.5n

.meas tran tfall_nandcmos_a trig v(a_nandcmos_a) val='0.5*vdd' rise=1 targ v(y_nandcmos_a) val='0.5*vdd' fall=1
.meas tran trise_nandcmos_a trig v(a_nandcmos_a) val='0.5*vdd' fall=1 targ v(y_nandcmos_a) val='0.5*vdd' rise=1
.meas tran t90_nandcmos_a trig v(a_nandcmos_a) val='0.5*vdd' fall=1 targ v(y_nandcmos_a) val='0.9*vdd' rise=1
.meas tran slewf_nandcmos_a trig v(y_nandcmos_a) val='0.9*vdd' fall=1 targ v(y_nandcmos_a) val='0.1*vdd' fall=1
.meas tran slewr_nandcmos_a trig v(y_nandcmos_a) val='0.1*vdd' rise=1 targ v(y_nandcmos_a) val='0.9*vdd' rise=1
.meas tran rcvr_nandcmos_a trig v(a_nandcmos_a) val='0.5*vdd' rise=1 targ v(r_nandcmos_a) val='0.5*vdd' rise=1
.meas tran rcvf_nandcmos_a trig v(a_nandcmos_a) val='0.5*vdd' fall=1 targ v(r_nandcmos_a) val='0.5*vdd' fall=1
.meas tran qa_rise_nandcmos_a integ i(va_nandcmos_a) from=0.5n to=10.5n
.meas tran qa_fall_nandcmos_a integ i(va_nandcmos_a) from=10.5n to=20.5n
.meas tran qdd_nandcmos_a integ i(vnandcmos_a) from=0.5n to=20.5n

.meas tran tfall_nandcmos_b trig v(b_nandcmos_b) val='0.5*vdd' rise=1 targ v(y_nandcmos_b) val='0.5*vdd' fall=1
.meas tran trise_nandcmos_b trig v(b_nandcmos_b) val='0.5*vdd' fall=1 targ v(y_nandcmos_b) val='0.5*vdd' rise=1
.meas tran t90_nandcmos_b trig v(b_nandcmos_b) val='0.5*vdd' fall=1 targ v(y_nandcmos_b) val='0.9*vdd' rise=1
.meas tran slewf_nandcmos_b trig v(y_nandcmos_b) val='0.9*vdd' fall=1 targ v(y_nandcmos_b) val='0.1*vdd' fall=1
.meas tran slewr_nandcmos_b trig v(y_nandcmos_b) val='0.1*vdd' rise=1 targ v(y_nandcmos_b) val='0.9*vdd' rise=1
.meas tran rcvr_nandcmos_b trig v(b_nandcmos_b) val='0.5*vdd' rise=1 targ v(r_nandcmos_b) val='0.5*vdd' rise=1
.meas tran rcvf_nandcmos_b trig v(b_nandcmos_b) val='0.5*vdd' fall=1 targ v(r_nandcmos_b) val='0.5*vdd' fall=1
.meas tran qb_rise_nandcmos_b integ i(vb_nandcmos_b) from=0.5n to=10.5n
.meas tran qb_fall_nandcmos_b integ i(vb_nandcmos_b) from=10.5n to=20.5n
.meas tran qdd_nandcmos_b integ i(vnandcmos_b) from=0.5n to=20.5n

* Far end of the Metal4 line
.meas tran tfall_invl trig v(a_invl) val='0.5*vdd' rise=1 targ v(far_invl) val='0.5*vdd' fall=1
.meas tran trise_invl trig v(a_invl) val='0.5*vdd' fall=1 targ v(far_invl) val='0.5*vdd' rise=1
.meas tran t90_invl trig v(a_invl) val='0.5*vdd' fall=1 targ v(far_invl) val='0.9*vdd' rise=1

.meas tran tfall_cmosl trig v(a_cmosl) val='0.5*vdd' rise=1 targ v(far_cmosl) val='0.5*vdd' fall=1
.meas tran trise_cmosl trig v(a_cmosl) val='0.5*vdd' fall=1 targ v(far_cmosl) val='0.5*vdd' rise=1
.meas tran t90_cmosl trig v(a_cmosl) val='0.5*vdd' fall=1 targ v(far_cmosl) val='0.9*vdd' rise=1

* ngspice -b runs the .tran itself once this block is done, so a run here would simulate twice.
.control
set num_threads=1
.endc
.end
