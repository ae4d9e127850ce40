* hazard: Q of sf_dfrbp_4 and sf_dfrbp_4_cmos into {cload} while D or RESET_B moves at tau around the rising CLK

* Each register is tried five ways in every transient, each from the state that the first rising
* CLK at 1.5 ns takes from D (RESET_B is low from 0.2 to 0.7 ns as well, too short to clear Q at ss,
* so that edge sets the state), and the edge under test rises at 6.5 ns:
*   arr1  Q = 0, D rises at 6.5 ns + tau (a new value arrives: setup, and hold after the edge)
*   arr0  Q = 1, D falls at 6.5 ns + tau
*   ret1  Q = 0, D rose at 5 ns and falls at 6.5 ns + tau (a value leaves inside the setup window)
*   ret0  Q = 1, D fell at 5 ns and rises at 6.5 ns + tau
*   rem   Q = 0 from reset, D = 1, RESET_B released at 6.5 ns + tau (removal)
* A positive tau lies while CLK is high, so the falling edge at 9 ns opens the master on the new D.
* Q is read from 5.5 ns to 11.3 ns, before the next rising CLK at 11.5 ns. The loop below runs the
* same transient for each tau of a fixed list, and benches/figures.py judges Q.

.param tau=0

* SUPPLIES
vdd vdd 0 {vdd}
vdfrbp vdd_dfrbp 0 {vdd}
vdfrbpcmos vdd_dfrbpcmos 0 {vdd}

* SOURCES, each shared by both registers and driven into each through its own two sg13g2_inv_1
vclk clk 0 pulse(0 {vdd} 1.5n 30p 30p 2.47n 5n)
varr1 darr1 0 pwl(0 0 {6.5n+tau} 0 {6.53n+tau} {vdd})
varr0 darr0 0 pwl(0 {vdd} {6.5n+tau} {vdd} {6.53n+tau} 0)
vret1 dret1 0 pwl(0 0 5n 0 5.03n {vdd} {6.5n+tau} {vdd} {6.53n+tau} 0)
vret0 dret0 0 pwl(0 {vdd} 5n {vdd} 5.03n 0 {6.5n+tau} 0 {6.53n+tau} {vdd})
vrb rb 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 0.7n 0 0.73n {vdd})
vrbrem rbrem 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 {6.5n+tau} 0 {6.53n+tau} {vdd})

* One register with its drivers and load. The pins come out as c, dp and r.
.subckt hz_dfrbp clk d rb q c dp r vddc vdd
xc1 c1 clk vdd 0 sg13g2_inv_1
xc2 c c1 vdd 0 sg13g2_inv_1
xd1 d1 d vdd 0 sg13g2_inv_1
xd2 dp d1 vdd 0 sg13g2_inv_1
xr1 r1 rb vdd 0 sg13g2_inv_1
xr2 r r1 vdd 0 sg13g2_inv_1
xdut c dp r q qn vddc 0 sf_dfrbp_4
cl q 0 {cload}
.ends

.subckt hz_dfrbpcmos clk d rb q c dp r vddc vdd
xc1 c1 clk vdd 0 sg13g2_inv_1
xc2 c c1 vdd 0 sg13g2_inv_1
xd1 d1 d vdd 0 sg13g2_inv_1
xd2 dp d1 vdd 0 sg13g2_inv_1
xr1 r1 rb vdd 0 sg13g2_inv_1
xr2 r r1 vdd 0 sg13g2_inv_1
xdut c dp r q qn vddc 0 sf_dfrbp_4_cmos
cl q 0 {cload}
.ends

xarr1_dfrbp clk darr1 rb q_arr1_dfrbp c_arr1_dfrbp d_arr1_dfrbp r_arr1_dfrbp vdd_dfrbp vdd hz_dfrbp
xarr0_dfrbp clk darr0 rb q_arr0_dfrbp c_arr0_dfrbp d_arr0_dfrbp r_arr0_dfrbp vdd_dfrbp vdd hz_dfrbp
xret1_dfrbp clk dret1 rb q_ret1_dfrbp c_ret1_dfrbp d_ret1_dfrbp r_ret1_dfrbp vdd_dfrbp vdd hz_dfrbp
xret0_dfrbp clk dret0 rb q_ret0_dfrbp c_ret0_dfrbp d_ret0_dfrbp r_ret0_dfrbp vdd_dfrbp vdd hz_dfrbp
xrem_dfrbp clk vdd rbrem q_rem_dfrbp c_rem_dfrbp d_rem_dfrbp r_rem_dfrbp vdd_dfrbp vdd hz_dfrbp

xarr1_dfrbpcmos clk darr1 rb q_arr1_dfrbpcmos c_arr1_dfrbpcmos d_arr1_dfrbpcmos r_arr1_dfrbpcmos vdd_dfrbpcmos vdd hz_dfrbpcmos
xarr0_dfrbpcmos clk darr0 rb q_arr0_dfrbpcmos c_arr0_dfrbpcmos d_arr0_dfrbpcmos r_arr0_dfrbpcmos vdd_dfrbpcmos vdd hz_dfrbpcmos
xret1_dfrbpcmos clk dret1 rb q_ret1_dfrbpcmos c_ret1_dfrbpcmos d_ret1_dfrbpcmos r_ret1_dfrbpcmos vdd_dfrbpcmos vdd hz_dfrbpcmos
xret0_dfrbpcmos clk dret0 rb q_ret0_dfrbpcmos c_ret0_dfrbpcmos d_ret0_dfrbpcmos r_ret0_dfrbpcmos vdd_dfrbpcmos vdd hz_dfrbpcmos
xrem_dfrbpcmos clk vdd rbrem q_rem_dfrbpcmos c_rem_dfrbpcmos d_rem_dfrbpcmos r_rem_dfrbpcmos vdd_dfrbpcmos vdd hz_dfrbpcmos

* KLU: in one trial of this circuit of ten registers at tt, run outside CI, it factored the matrix
* in 4.1 s where Sparse 1.3 took 26 s.
.option klu

.control
set num_threads=1
option method=gear
* The fixed list of tau, in seconds at the sources; the point's index k names its figures. The
* pins' own offset is printed as well (CLK at the pin against D, or RESET_B, at the pin).
let k = 0
foreach t -1000p -500p -300p -220p -170p -140p -110p -80p -50p -20p 10p 40p 80p 150p 400p 2000p
  alterparam tau = $t
  reset
  let k = k + 1
  tran 5p 11.4n 0 20p
  echo "tau_$&k = $t"
  foreach reg dfrbp dfrbpcmos
    meas tran tclk_{$reg}_$&k when v(c_arr1_$reg)='0.5*vdd' rise=2
    foreach way arr1 arr0 ret1 ret0
      meas tran tmove_{$way}_{$reg}_$&k when v(d_{$way}_$reg)='0.5*vdd' cross=last
    end
    meas tran tmove_rem_{$reg}_$&k when v(r_rem_$reg)='0.5*vdd' cross=last
    foreach way arr1 arr0 ret1 ret0 rem
      meas tran pre_{$way}_{$reg}_$&k find v(q_{$way}_$reg) at=6.3n
      meas tran end_{$way}_{$reg}_$&k find v(q_{$way}_$reg) at=11.3n
      meas tran max_{$way}_{$reg}_$&k max v(q_{$way}_$reg) from=5.5n to=11.3n
      meas tran min_{$way}_{$reg}_$&k min v(q_{$way}_$reg) from=5.5n to=11.3n
    end
  end
end
echo "points = $&k"
.endc
.end
