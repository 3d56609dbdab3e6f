* abocfia dc common-mode rejection
.include ip/abocfia.spice
.include benches/fixture.sp
.include benches/nodeset.sp

Vsup vdd 0 {vdd}
Vsig_p bp sp 0
Vsig_n inn bn 0
xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia

.control
set wr_singlescale
set wr_vecnames
save vos out
* excitation is twice the common mode: 0.2 to 0.5 V in 25 mV steps
dc Vexc 0.4 1.0 0.05
wrdata cmrr.dat v(vos) v(out)
.endc
.end
