* abocfia full-scale sine through the bridge
.include ip/abocfia.spice
.include benches/fixture.sp
.include benches/nodeset.sp

Vsup vdd 0 {vdd}
Vsig_p bp sp dc 0 sin(0 {vfs/2} 1k)
Vsig_n inn bn dc 0 sin(0 {vfs/2} 1k)
xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia

.control
set wr_singlescale
set wr_vecnames
save out
tran 1u 3m 0 1u
wrdata tran.dat v(out)
.endc
.end
