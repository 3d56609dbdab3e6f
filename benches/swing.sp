* abocfia bandwidth and loop gain with out held away from ref
.include ip/abocfia.spice
.include benches/fixture.sp
.include benches/nodeset.sp
.param servo=0 vout=0.15
.csparam vout_asked={vout}

Vsup vdd 0 {vdd}
Vsig_p bp sp dc 0 ac 0.5
Esig_n inn bn bp sp 1
xdut vdd 0 inp inn out sense ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia

* servo to ref + vout in place of the fixture's, open above 0.01 Hz
Vlevel level ref {vout}
Gswing 0 servo_int out level 1

* tian probe between out and sense, silent in the closed-loop run
Vprobe sense out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save out ref sense vos i(vprobe)

* the correction that holds out at its level, then frozen
op
let held = v(out) - v(ref)
let asked = vout_asked
wrdata swing_op.dat held asked
let correction = v(vos)
alter @gswing[gain] = 0
alter @vheld[dc] = correction

ac dec 40 1 100meg
wrdata swing_ac.dat v(out)

alter @vsig_p[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 40 1k 1g
wrdata loop_v.dat v(out) v(sense)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
wrdata loop_i.dat i(vprobe)
.endc
.end
