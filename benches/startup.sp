* abocfia start-up from a cold supply ramp
.include ip/abocfia.spice
.include benches/fixture.sp
.param servo=0

Vsup vdd 0 pwl(0 0 10u {vdd})
Vsig_p bp sp 0
Vsig_n inn bn 0
xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia

.control
set wr_singlescale
set wr_vecnames
save out i(vsup)
tran 20n 200u 0 100n
wrdata startup.dat v(out) i(vsup)
.endc
.end
