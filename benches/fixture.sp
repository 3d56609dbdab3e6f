* shared bench parts for abocfia
.param vcm=0.35 g40=0 code=16 servo=1 vos_fixed=0
.param gnom={10**(1+g40)}
.param vfs={0.015/10**g40}

* bridge, 1 kohm arms, mid points at vcm
Vexc exc 0 {2*vcm}
Rtop_p exc bp 1k
Rbot_p bp 0 1k
Rtop_n exc bn 1k
Rbot_n bn 0 1k

* nulling servo, crossover near 0.01 Hz in both ranges
* a dc gain of 100 reads the offset to within 1e-3 of itself in either range; more makes the dc sweeps slow
* v(vos) is the input-referred offset that holds out at ref. it is clamped to +-50 mV, because
* an unbounded servo lets the operating point settle with out at a rail and an input far outside.
* with the servo's gain at zero, the source Vheld holds a correction read earlier in its place
Gservo 0 servo_int out ref {servo}
Rservo servo_int 0 100
Cservo servo_int 0 {16*gnom}
Vheld held 0 {vos_fixed}
Bclamp vos 0 v = 0.05*tanh(v(servo_int)/0.05) + v(held)
Ecorr inp sp vos 0 -1

* bias, reference and load
Ibias vdd ibias 5u
Vref_src refsrc 0 0.35
Rref refsrc ref 100
Cload out 0 10p

* range and trim pins from vdd through 1 kohm
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)} bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
Erange range_src 0 vdd 0 {g40}
Rrange range_src range 1k
Etrim4 trim4_src 0 vdd 0 {bit4}
Rtrim4 trim4_src trim4 1k
Etrim3 trim3_src 0 vdd 0 {bit3}
Rtrim3 trim3_src trim3 1k
Etrim2 trim2_src 0 vdd 0 {bit2}
Rtrim2 trim2_src trim2 1k
Etrim1 trim1_src 0 vdd 0 {bit1}
Rtrim1 trim1_src trim1 1k
Etrim0 trim0_src 0 vdd 0 {bit0}
Rtrim0 trim0_src trim0 1k
