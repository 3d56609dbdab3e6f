* abocfia closed-loop gain and bandwidth
.include ip/abocfia.spice
.include benches/fixture.sp
.param servo_check=0

Vsup vdd 0 {vdd}
Vsig_p bp sp dc 0 ac 0.5
Vsig_n inn bn dc 0 ac 0.5
xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia
.csparam servo_check={servo_check}
.csparam half_scale={vfs/2}

.control
set wr_singlescale
set wr_vecnames
save out vos inp inn
let half = half_scale
foreach common 0.2 0.35 0.5
  alterparam vcm=$common
  alterparam servo=1
  alterparam vos_fixed=0
  reset
  alter @vsig_p[dc] = 0
  alter @vsig_n[dc] = 0
  ac dec 40 1 100meg
  wrdata ac_{$common}.dat v(out)

  * servo correction frozen at zero input, then the plus and minus full-scale end points
  op
  let frozen = v(vos)
  alterparam servo=0
  alterparam vos_fixed=$&frozen
  reset
  alter @vsig_p[dc] = $&half
  alter @vsig_n[dc] = $&half
  op
  wrdata dc_plus_{$common}.dat v(out) v(inp) v(inn)
  alter @vsig_p[dc] = -$&half
  alter @vsig_n[dc] = -$&half
  op
  wrdata dc_minus_{$common}.dat v(out) v(inp) v(inn)
end

* the default common mode again with the servo cut and its correction frozen, on request only
if servo_check > 0
  alterparam vcm=0.35
  alterparam servo=1
  alterparam vos_fixed=0
  reset
  alter @vsig_p[dc] = 0
  alter @vsig_n[dc] = 0
  op
  let frozen = v(vos)
  alterparam servo=0
  alterparam vos_fixed=$&frozen
  reset
  ac dec 40 1 100meg
  wrdata ac_noservo.dat v(out)
end
.endc
.end
