* abocfia input-referred noise
.include ip/abocfia.spice
.include benches/fixture.sp
.include benches/nodeset.sp

Vsup vdd 0 {vdd}
Vsig_p bp sp dc 0 ac 1
Vsig_n inn bn 0
xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia

.control
set wr_singlescale
set wr_vecnames
* from 0.1 Hz for the flicker band; the servo sits a decade lower
noise v(out) Vsig_p dec 20 0.1 1meg
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
