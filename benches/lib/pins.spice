* pins of one regulator: VREF through 10 kOhm, DVDD-level EN and TRIM through 1 kOhm,
* each pin with 1 pF of pad and board; the trim code is the parameter code, 16 at the middle
.subckt pins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_src
vref vref_src 0 0.6
rref vref_src VREF 10k
cref VREF 0 1p
ren en_src EN 1k
cen EN 0 1p
etrim4 t4 0 DVDD 0 {floor(code/16)}
etrim3 t3 0 DVDD 0 {floor(code/8)-2*floor(code/16)}
etrim2 t2 0 DVDD 0 {floor(code/4)-2*floor(code/8)}
etrim1 t1 0 DVDD 0 {floor(code/2)-2*floor(code/4)}
etrim0 t0 0 DVDD 0 {code-2*floor(code/2)}
rtrim4 t4 TRIM4 1k
rtrim3 t3 TRIM3 1k
rtrim2 t2 TRIM2 1k
rtrim1 t1 TRIM1 1k
rtrim0 t0 TRIM0 1k
.ends pins
