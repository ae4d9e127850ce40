* ring: three-stage rings of sf_inv_4 and of sf_inv_4_cmos, 0.3 pF on every stage

* SUPPLIES
vinv vdd_inv 0 {vdd}
vcmos vdd_cmos 0 {vdd}

* RING OF SF_INV_4
xinv1 n3_inv n1_inv vdd_inv 0 sf_inv_4
xinv2 n1_inv n2_inv vdd_inv 0 sf_inv_4
xinv3 n2_inv n3_inv vdd_inv 0 sf_inv_4
c1_inv n1_inv 0 0.3p
c2_inv n2_inv 0 0.3p
c3_inv n3_inv 0 0.3p

* RING OF SF_INV_4_CMOS
xcmos1 n3_cmos n1_cmos vdd_cmos 0 sf_inv_4_cmos
xcmos2 n1_cmos n2_cmos vdd_cmos 0 sf_inv_4_cmos
xcmos3 n2_cmos n3_cmos vdd_cmos 0 sf_inv_4_cmos
c1_cmos n1_cmos 0 0.3p
c2_cmos n2_cmos 0 0.3p
c3_cmos n3_cmos 0 0.3p

* START
* Both rings start from the same operating point, with stage 1's output held at 0 V while it is
* found. The other two stages follow from it, which leaves stage 1 against its own input.
.ic v(n1_inv)=0 v(n1_cmos)=0

.tran 10p 40n

* MEASURES
* Four periods are averaged after the first four, and the swing is taken over the last 20 ns.
.meas tran period4_inv trig v(n1_inv) val='0.5*vdd' rise=5 targ v(n1_inv) val='0.5*vdd' rise=9
.meas tran period4_cmos trig v(n1_cmos) val='0.5*vdd' rise=5 targ v(n1_cmos) val='0.5*vdd' rise=9
.meas tran high_inv max v(n1_inv) from=20n to=40n
.meas tran low_inv min v(n1_inv) from=20n to=40n
.meas tran high_cmos max v(n1_cmos) from=20n to=40n
.meas tran low_cmos min v(n1_cmos) from=20n to=40n

* ngspice -b runs the .tran itself once this block is done, so a run here would simulate twice.
.control
set num_threads=1
.endc
.end
