* falling: Q of sf_dfrbp_4 and sf_dfrbp_4_cmos into {cload} at the falling CLK edge after D changed while CLK was high

* CLK comes straight from a ramp at the pin, at the fastest and the slowest slew of the kit's
* Liberty index (0.0186 and 2.5074 ns from 20 to 80 percent, so the whole ramp takes 1/0.6 of
* it), on every edge. With r the whole ramp, RESET_B low from 0.2 to 0.7 ns and CLK starting its
* first rise at 1 ns:
*   rising edges start at 1 ns, 7 ns + 2r and 13 ns + 4r, each followed by 3 ns high
*   falling edges start at 4 ns + r and 10 ns + 3r, each followed by 3 ns low
*   fe1  Q = 0; D rises at 8.5 ns + 3r, while CLK is high after the second rising edge
*   fe0  Q = 1; D falls at 8.5 ns + 3r
* The falling edge at 10 ns + 3r opens the master on the new D while the clock inside the cell
* falls. Q must hold until the next rising edge starts, and take the new D after it.

.param rfast={0.0186n/0.6}
.param rslow={2.5074n/0.6}

* SUPPLIES
vdd vdd 0 {vdd}
vdfrbp vdd_dfrbp 0 {vdd}
vdfrbpcmos vdd_dfrbpcmos 0 {vdd}
vrb rb 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0 0.7n 0 0.73n {vdd})

* CLK AT EACH SLEW, AND D
vcfast cfast 0 pwl(0 0 1n 0 {1n+rfast} {vdd} {4n+rfast} {vdd} {4n+2*rfast} 0 {7n+2*rfast} 0 {7n+3*rfast} {vdd}
+ {10n+3*rfast} {vdd} {10n+4*rfast} 0 {13n+4*rfast} 0 {13n+5*rfast} {vdd})
vcslow cslow 0 pwl(0 0 1n 0 {1n+rslow} {vdd} {4n+rslow} {vdd} {4n+2*rslow} 0 {7n+2*rslow} 0 {7n+3*rslow} {vdd}
+ {10n+3*rslow} {vdd} {10n+4*rslow} 0 {13n+4*rslow} 0 {13n+5*rslow} {vdd})
vd1fast d1fast 0 pwl(0 0 {8.5n+3*rfast} 0 {8.53n+3*rfast} {vdd})
vd0fast d0fast 0 pwl(0 {vdd} {8.5n+3*rfast} {vdd} {8.53n+3*rfast} 0)
vd1slow d1slow 0 pwl(0 0 {8.5n+3*rslow} 0 {8.53n+3*rslow} {vdd})
vd0slow d0slow 0 pwl(0 {vdd} {8.5n+3*rslow} {vdd} {8.53n+3*rslow} 0)

* One register: CLK straight at the pin, D and RESET_B each through two sg13g2_inv_1; D's pin is dp.
.subckt fe_dfrbp clk d rb q dp vddc vdd
xd1 d1 d vdd 0 sg13g2_inv_1
xd2 dp d1 vdd 0 sg13g2_inv_1
xr1 r1 rb vdd 0 sg13g2_inv_1
xr2 r r1 vdd 0 sg13g2_inv_1
xdut clk dp r q qn vddc 0 sf_dfrbp_4
cl q 0 {cload}
.ends

.subckt fe_dfrbpcmos clk d rb q dp vddc vdd
xd1 d1 d vdd 0 sg13g2_inv_1
xd2 dp d1 vdd 0 sg13g2_inv_1
xr1 r1 rb vdd 0 sg13g2_inv_1
xr2 r r1 vdd 0 sg13g2_inv_1
xdut clk dp r q qn vddc 0 sf_dfrbp_4_cmos
cl q 0 {cload}
.ends

xfe1fast_dfrbp cfast d1fast rb q_fe1fast_dfrbp d_fe1fast_dfrbp vdd_dfrbp vdd fe_dfrbp
xfe0fast_dfrbp cfast d0fast rb q_fe0fast_dfrbp d_fe0fast_dfrbp vdd_dfrbp vdd fe_dfrbp
xfe1slow_dfrbp cslow d1slow rb q_fe1slow_dfrbp d_fe1slow_dfrbp vdd_dfrbp vdd fe_dfrbp
xfe0slow_dfrbp cslow d0slow rb q_fe0slow_dfrbp d_fe0slow_dfrbp vdd_dfrbp vdd fe_dfrbp
xfe1fast_dfrbpcmos cfast d1fast rb q_fe1fast_dfrbpcmos d_fe1fast_dfrbpcmos vdd_dfrbpcmos vdd fe_dfrbpcmos
xfe0fast_dfrbpcmos cfast d0fast rb q_fe0fast_dfrbpcmos d_fe0fast_dfrbpcmos vdd_dfrbpcmos vdd fe_dfrbpcmos
xfe1slow_dfrbpcmos cslow d1slow rb q_fe1slow_dfrbpcmos d_fe1slow_dfrbpcmos vdd_dfrbpcmos vdd fe_dfrbpcmos
xfe0slow_dfrbpcmos cslow d0slow rb q_fe0slow_dfrbpcmos d_fe0slow_dfrbpcmos vdd_dfrbpcmos vdd fe_dfrbpcmos

* KLU, as in the hazard bench.
.option klu

.control
set num_threads=1
option method=gear
tran 5p 37.2n 0 20p

* For each case: when D moved at its pin, when the next rising edge starts (CLK at 10 percent on
* its third rise), Q just before D moved, Q's range from then to that edge, Q at that edge, and Q
* at the end, after the new D was taken.
foreach slew fast slow
  meas tran tnext_$slew when v(c$slew)='0.1*vdd' rise=3
  let tnext = tnext_$slew
  foreach reg dfrbp dfrbpcmos
    foreach q 1 0
      meas tran tmove_fe{$q}{$slew}_$reg when v(d_fe{$q}{$slew}_$reg)='0.5*vdd' cross=last
      let tmove = tmove_fe{$q}{$slew}_$reg
      let tpre = tmove - 0.1e-9
      meas tran pre_fe{$q}{$slew}_$reg find v(q_fe{$q}{$slew}_$reg) at=$&tpre
      meas tran max_fe{$q}{$slew}_$reg max v(q_fe{$q}{$slew}_$reg) from=$&tmove to=$&tnext
      meas tran min_fe{$q}{$slew}_$reg min v(q_fe{$q}{$slew}_$reg) from=$&tmove to=$&tnext
      meas tran held_fe{$q}{$slew}_$reg find v(q_fe{$q}{$slew}_$reg) at=$&tnext
      meas tran after_fe{$q}{$slew}_$reg find v(q_fe{$q}{$slew}_$reg) at=37n
    end
  end
end
.endc
.end
