* setup: the setup time of D against the rising CLK, Q rising and Q falling, of sf_dfrbp_4 and sf_dfrbp_4_cmos into {cload}

* CLK rises at 2.5, 7.5 and 12.5 ns and is high for 2.5 ns; RESET_B is low from 0.2 to 1.5 ns,
* long enough to clear Q at ss.
*   su  D is high from the start, so Q rises at 2.5 ns; D falls at 5.5 ns, so Q falls at 7.5 ns.
*       These two edges, with D far from CLK, give the delays to compare with. D rises again at
*       12.5 ns - tsu_r, and the rising CLK at 12.5 ns is the one under test.
*   sf  D is high from the start, so Q rises at 2.5 ns and is held at 7.5 ns; D falls at
*       12.5 ns - tsu_f, and the rising CLK at 12.5 ns is the one under test.
* A trial passes when Q crosses 50 percent of VDD no later than 1.1 times the delay far from the
* edge, after the CLK pin's crossing, and ends within 10 percent of VDD of its new rail. The loop
* bisects tsu between a bracket that fails (D after CLK) and one that passes, a fixed number of
* times; the least passing offset at the pins is the setup time.

.param tsu_r_dfrbp=0
.param tsu_f_dfrbp=0
.param tsu_r_dfrbpcmos=0
.param tsu_f_dfrbpcmos=0

* SUPPLIES
vdd vdd 0 {vdd}
vdfrbp vdd_dfrbp 0 {vdd}
vdfrbpcmos vdd_dfrbpcmos 0 {vdd}

* SOURCES
vclk clk 0 pulse(0 {vdd} 2.5n 30p 30p 2.47n 5n)
vrb rb 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 1.5n 0 1.53n {vdd})
vsu_dfrbp dsu_dfrbp 0 pwl(0 {vdd} 5.5n {vdd} 5.53n 0 {12.5n-tsu_r_dfrbp} 0 {12.53n-tsu_r_dfrbp} {vdd})
vsf_dfrbp dsf_dfrbp 0 pwl(0 {vdd} {12.5n-tsu_f_dfrbp} {vdd} {12.53n-tsu_f_dfrbp} 0)
vsu_dfrbpcmos dsu_dfrbpcmos 0 pwl(0 {vdd} 5.5n {vdd} 5.53n 0 {12.5n-tsu_r_dfrbpcmos} 0 {12.53n-tsu_r_dfrbpcmos} {vdd})
vsf_dfrbpcmos dsf_dfrbpcmos 0 pwl(0 {vdd} {12.5n-tsu_f_dfrbpcmos} {vdd} {12.53n-tsu_f_dfrbpcmos} 0)

* One register with its drivers (two sg13g2_inv_1 on each input) and load; the pins come out as c and dp.
.subckt su_dfrbp clk d rb q c dp vddc vdd
xc1 c1 clk vdd 0 sg13g2_inv_1
xc2 c c1 vdd 0 sg13g2_inv_1
xd1 d1 d vdd 0 sg13g2_inv_1
xd2 dp d1 vdd 0 sg13g2_inv_1
xr1 r1 rb vdd 0 sg13g2_inv_1
xr2 r r1 vdd 0 sg13g2_inv_1
xdut c dp r q qn vddc 0 sf_dfrbp_4
cl q 0 {cload}
.ends

.subckt su_dfrbpcmos clk d rb q c dp vddc vdd
xc1 c1 clk vdd 0 sg13g2_inv_1
xc2 c c1 vdd 0 sg13g2_inv_1
xd1 d1 d vdd 0 sg13g2_inv_1
xd2 dp d1 vdd 0 sg13g2_inv_1
xr1 r1 rb vdd 0 sg13g2_inv_1
xr2 r r1 vdd 0 sg13g2_inv_1
xdut c dp r q qn vddc 0 sf_dfrbp_4_cmos
cl q 0 {cload}
.ends

xsu_dfrbp clk dsu_dfrbp rb q_su_dfrbp c_su_dfrbp d_su_dfrbp vdd_dfrbp vdd su_dfrbp
xsf_dfrbp clk dsf_dfrbp rb q_sf_dfrbp c_sf_dfrbp d_sf_dfrbp vdd_dfrbp vdd su_dfrbp
xsu_dfrbpcmos clk dsu_dfrbpcmos rb q_su_dfrbpcmos c_su_dfrbpcmos d_su_dfrbpcmos vdd_dfrbpcmos vdd su_dfrbpcmos
xsf_dfrbpcmos clk dsf_dfrbpcmos rb q_sf_dfrbpcmos c_sf_dfrbpcmos d_sf_dfrbpcmos vdd_dfrbpcmos vdd su_dfrbpcmos

* KLU, as in the hazard bench.
.option klu

.control
set num_threads=1
option method=gear
* The four searches are written out in full, because ngspice does not substitute a variable inside
* $&NAME, so one loop body cannot name another search's vectors.
* the bracket at the sources, in seconds, and the number of halvings: D 0.2 ns after CLK fails and
* D 1.5 ns before it passes
let lo = -0.2e-9
let hi = 1.5e-9
let steps = 10
let lo_r_dfrbp = lo
let hi_r_dfrbp = hi
let pin_r_dfrbp = 0
let pass_r_dfrbp = 0
let lo_f_dfrbp = lo
let hi_f_dfrbp = hi
let pin_f_dfrbp = 0
let pass_f_dfrbp = 0
let lo_r_dfrbpcmos = lo
let hi_r_dfrbpcmos = hi
let pin_r_dfrbpcmos = 0
let pass_r_dfrbpcmos = 0
let lo_f_dfrbpcmos = lo
let hi_f_dfrbpcmos = hi
let pin_f_dfrbpcmos = 0
let pass_f_dfrbpcmos = 0
let trial = 0
repeat $&steps
  let trial = trial + 1
  let mid_r_dfrbp = (lo_r_dfrbp + hi_r_dfrbp) / 2
  alterparam tsu_r_dfrbp = $&mid_r_dfrbp
  let mid_f_dfrbp = (lo_f_dfrbp + hi_f_dfrbp) / 2
  alterparam tsu_f_dfrbp = $&mid_f_dfrbp
  let mid_r_dfrbpcmos = (lo_r_dfrbpcmos + hi_r_dfrbpcmos) / 2
  alterparam tsu_r_dfrbpcmos = $&mid_r_dfrbpcmos
  let mid_f_dfrbpcmos = (lo_f_dfrbpcmos + hi_f_dfrbpcmos) / 2
  alterparam tsu_f_dfrbpcmos = $&mid_f_dfrbpcmos
  reset
  tran 5p 15.5n 0 20p
  * the levels, from the supply, since a .param is not a vector here
  meas tran trial_vdd find v(vdd) at=1n
  let vhalf = 0.5 * trial_vdd
  let vtop = 0.9 * trial_vdd
  let vbottom = 0.1 * trial_vdd
  * Q RISING, dfrbp
    meas tran trial_c1_dfrbp when v(c_su_dfrbp)='0.5*vdd' rise=1
    meas tran trial_q1_dfrbp when v(q_su_dfrbp)='0.5*vdd' rise=1 from=2n
    let ref = trial_q1_dfrbp - trial_c1_dfrbp
    meas tran trial_clk_r_dfrbp when v(c_su_dfrbp)='0.5*vdd' rise=3
    meas tran trial_d_r_dfrbp when v(d_su_dfrbp)='0.5*vdd' cross=last
    let deadline = trial_clk_r_dfrbp + 1.1 * ref
    meas tran trial_qd_r_dfrbp find v(q_su_dfrbp) at=$&deadline
    meas tran trial_qe_r_dfrbp find v(q_su_dfrbp) at=15.4n
    if trial_qd_r_dfrbp >= vhalf & trial_qe_r_dfrbp >= vtop
      let hi_r_dfrbp = mid_r_dfrbp
      let pin_r_dfrbp = trial_clk_r_dfrbp - trial_d_r_dfrbp
      let pass_r_dfrbp = pass_r_dfrbp + 1
    else
      let lo_r_dfrbp = mid_r_dfrbp
    end
  * Q FALLING, dfrbp
    meas tran trial_c2_dfrbp when v(c_su_dfrbp)='0.5*vdd' rise=2
    meas tran trial_q2_dfrbp when v(q_su_dfrbp)='0.5*vdd' fall=1 from=7n
    let ref = trial_q2_dfrbp - trial_c2_dfrbp
    meas tran trial_clk_f_dfrbp when v(c_sf_dfrbp)='0.5*vdd' rise=3
    meas tran trial_d_f_dfrbp when v(d_sf_dfrbp)='0.5*vdd' cross=last
    let deadline = trial_clk_f_dfrbp + 1.1 * ref
    meas tran trial_qd_f_dfrbp find v(q_sf_dfrbp) at=$&deadline
    meas tran trial_qe_f_dfrbp find v(q_sf_dfrbp) at=15.4n
    if trial_qd_f_dfrbp <= vhalf & trial_qe_f_dfrbp <= vbottom
      let hi_f_dfrbp = mid_f_dfrbp
      let pin_f_dfrbp = trial_clk_f_dfrbp - trial_d_f_dfrbp
      let pass_f_dfrbp = pass_f_dfrbp + 1
    else
      let lo_f_dfrbp = mid_f_dfrbp
    end
  * Q RISING, dfrbpcmos
    meas tran trial_c1_dfrbpcmos when v(c_su_dfrbpcmos)='0.5*vdd' rise=1
    meas tran trial_q1_dfrbpcmos when v(q_su_dfrbpcmos)='0.5*vdd' rise=1 from=2n
    let ref = trial_q1_dfrbpcmos - trial_c1_dfrbpcmos
    meas tran trial_clk_r_dfrbpcmos when v(c_su_dfrbpcmos)='0.5*vdd' rise=3
    meas tran trial_d_r_dfrbpcmos when v(d_su_dfrbpcmos)='0.5*vdd' cross=last
    let deadline = trial_clk_r_dfrbpcmos + 1.1 * ref
    meas tran trial_qd_r_dfrbpcmos find v(q_su_dfrbpcmos) at=$&deadline
    meas tran trial_qe_r_dfrbpcmos find v(q_su_dfrbpcmos) at=15.4n
    if trial_qd_r_dfrbpcmos >= vhalf & trial_qe_r_dfrbpcmos >= vtop
      let hi_r_dfrbpcmos = mid_r_dfrbpcmos
      let pin_r_dfrbpcmos = trial_clk_r_dfrbpcmos - trial_d_r_dfrbpcmos
      let pass_r_dfrbpcmos = pass_r_dfrbpcmos + 1
    else
      let lo_r_dfrbpcmos = mid_r_dfrbpcmos
    end
  * Q FALLING, dfrbpcmos
    meas tran trial_c2_dfrbpcmos when v(c_su_dfrbpcmos)='0.5*vdd' rise=2
    meas tran trial_q2_dfrbpcmos when v(q_su_dfrbpcmos)='0.5*vdd' fall=1 from=7n
    let ref = trial_q2_dfrbpcmos - trial_c2_dfrbpcmos
    meas tran trial_clk_f_dfrbpcmos when v(c_sf_dfrbpcmos)='0.5*vdd' rise=3
    meas tran trial_d_f_dfrbpcmos when v(d_sf_dfrbpcmos)='0.5*vdd' cross=last
    let deadline = trial_clk_f_dfrbpcmos + 1.1 * ref
    meas tran trial_qd_f_dfrbpcmos find v(q_sf_dfrbpcmos) at=$&deadline
    meas tran trial_qe_f_dfrbpcmos find v(q_sf_dfrbpcmos) at=15.4n
    if trial_qd_f_dfrbpcmos <= vhalf & trial_qe_f_dfrbpcmos <= vbottom
      let hi_f_dfrbpcmos = mid_f_dfrbpcmos
      let pin_f_dfrbpcmos = trial_clk_f_dfrbpcmos - trial_d_f_dfrbpcmos
      let pass_f_dfrbpcmos = pass_f_dfrbpcmos + 1
    else
      let lo_f_dfrbpcmos = mid_f_dfrbpcmos
    end
end
* The bracket's ends at the sources, the trials that passed, and the pin offset of the last pass
echo "lo_r_dfrbp = $&lo_r_dfrbp"
echo "hi_r_dfrbp = $&hi_r_dfrbp"
echo "pass_r_dfrbp = $&pass_r_dfrbp"
echo "setup_r_dfrbp = $&pin_r_dfrbp"
echo "lo_f_dfrbp = $&lo_f_dfrbp"
echo "hi_f_dfrbp = $&hi_f_dfrbp"
echo "pass_f_dfrbp = $&pass_f_dfrbp"
echo "setup_f_dfrbp = $&pin_f_dfrbp"
echo "lo_r_dfrbpcmos = $&lo_r_dfrbpcmos"
echo "hi_r_dfrbpcmos = $&hi_r_dfrbpcmos"
echo "pass_r_dfrbpcmos = $&pass_r_dfrbpcmos"
echo "setup_r_dfrbpcmos = $&pin_r_dfrbpcmos"
echo "lo_f_dfrbpcmos = $&lo_f_dfrbpcmos"
echo "hi_f_dfrbpcmos = $&hi_f_dfrbpcmos"
echo "pass_f_dfrbpcmos = $&pass_f_dfrbpcmos"
echo "setup_f_dfrbpcmos = $&pin_f_dfrbpcmos"
* the delays far from the edge, of the last trial
foreach reg dfrbp dfrbpcmos
  let ref = trial_q1_$reg - trial_c1_$reg
  echo "ref_r_$reg = $&ref"
  let ref = trial_q2_$reg - trial_c2_$reg
  echo "ref_f_$reg = $&ref"
end
echo "trials = $&trial"
echo "bracket_lo = $&lo"
echo "bracket_hi = $&hi"
.endc
.end
