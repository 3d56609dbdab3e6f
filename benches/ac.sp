* abocfia closed-loop gain and bandwidth
.include ip/abocfia.spice
.include benches/fixture.sp
.include benches/nodeset.sp
.param servo_check=0

Vsup vdd 0 {vdd}
Vsig_p bp sp dc 0 ac 0.5
Esig_n inn bn bp sp 1
xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia
.csparam servo_check={servo_check}
.csparam half_scale={vfs/2}

.control
set wr_singlescale
set wr_vecnames
save out vos inp inn
let half = half_scale
let full = 2 * half_scale

* servo corrections that hold out at ref, one per common mode
dc Vexc 0.4 1.0 0.3
let corrections = v(vos)
let low = corrections[0]
let middle = corrections[1]
let high = corrections[2]
set corrections = ( $&low $&middle $&high )

* at each common mode with the servo cut and its correction frozen: the response, then the
* plus and minus full-scale end points. alter leaves the expanded netlist as it is, which
* alterparam and reset would build again at each step
alter @gservo[gain] = 0
set index = 1
foreach common 0.4 0.7 1.0
  alter @vexc[dc] = $common
  alter @vheld[dc] = $corrections[$index]
  let vcm = $common / 2
  set name = $&vcm
  ac dec 40 1 100meg
  wrdata ac_{$name}.dat v(out)
  dc Vsig_p -$&half $&half $&full
  wrdata dc_{$name}.dat v(out) v(inp) v(inn)
  let next = $index + 1
  set index = $&next
end

* the servo in place at the default common mode, on request only
if servo_check > 0
  alter @vexc[dc] = 0.7
  alter @vheld[dc] = 0
  alter @gservo[gain] = 1
  ac dec 40 1 100meg
  wrdata ac_servo.dat v(out)
end
.endc
.end
