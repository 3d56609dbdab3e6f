* abocfia loop gain by a tian probe between out and sense
.include ip/abocfia.spice
.include benches/fixture.sp
.include benches/nodeset.sp

Vsup vdd 0 {vdd}
Vsig_p bp sp 0
Vsig_n inn bn 0
xdut vdd 0 inp inn out sense ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia

* probe: voltage source out -> sense, current source into out
Vprobe sense out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save out sense i(vprobe)
ac dec 40 1k 1g
wrdata loop_v.dat v(out) v(sense)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
wrdata loop_i.dat i(vprobe)
.endc
.end
