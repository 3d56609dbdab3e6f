* abocfia noise contributions by device at 10 khz
.include ip/abocfia.spice
.include benches/fixture.sp
.include benches/nodeset.sp
.param g40=1

Vsup vdd 0 {vdd}
Vsig_p bp sp dc 0 ac 1
Vsig_n inn bn 0
xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia

.control
op
noise v(out) Vsig_p lin 1 10k 10k 1
setplot noise1
print all > noise_devices.txt
.endc
.end
