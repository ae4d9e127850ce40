* Output device current in one finger and in two of half the width, kit models alone
* Each device has full gate drive and its drain swept over the first half of the output swing
* (Y from 1.2 to 0.6 V for the NMOS, from 0 to 0.6 V for the PMOS), at tt.
* Run: cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b fingers_dc.sp

.lib cornerMOSlv.lib mos_tt

vdd vdd 0 1.2
vy y 0 1.2

* each drain follows Y through its own meter
e_n1 n1x 0 y 0 1
v_n1 n1x n1 0
e_n2 n2x 0 y 0 1
v_n2 n2x n2 0
e_p1 p1x 0 y 0 1
v_p1 p1x p1 0
e_p2 p2x 0 y 0 1
v_p2 p2x p2 0

* NMOS 2.88 um (the inverter twin's XMPD) and PMOS 4.48 um (its XMPP)
xn_one n1 vdd 0 0 sg13_lv_nmos w=2.88u l=0.13u ng=1
xn_two_a n2 vdd 0 0 sg13_lv_nmos w=1.44u l=0.13u ng=1
xn_two_b n2 vdd 0 0 sg13_lv_nmos w=1.44u l=0.13u ng=1
xp_one p1 0 vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=1
xp_two_a p2 0 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1
xp_two_b p2 0 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1

.control
set num_threads=1
dc vy 0 1.2 0.01
let n_one = i(v_n1)
let n_two = i(v_n2)
let p_one = -i(v_p1)
let p_two = -i(v_p2)
meas dc nmos_one avg n_one from=0.6 to=1.2
meas dc nmos_two avg n_two from=0.6 to=1.2
meas dc pmos_one avg p_one from=0 to=0.6
meas dc pmos_two avg p_two from=0 to=0.6
print nmos_two/nmos_one pmos_two/pmos_one
.endc
.end
