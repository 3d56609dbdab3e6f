* abocfia closed-loop gain and bandwidth
.include ip/abocfia.spice
.include benches/fixture.sp
.param servo_check=0

Vsup vdd 0 {vdd}
Vsig_p bp sp dc 0 ac 0.5
Vsig_n inn bn dc 0 ac 0.5
xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia
.csparam servo_check={servo_check}

.control
set wr_singlescale
set wr_vecnames
save out vos
ac dec 40 1 100meg
wrdata ac.dat v(out)

* same sweep with the servo cut and its correction frozen, on request only
if servo_check > 0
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
