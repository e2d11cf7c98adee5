two loops of known gain, probed as the stability bench probes the regulator
* outer: 0.9 * 200 / ((1 + s/2pi 10k) (1 + s/2pi 1.5meg)), back side DIV, forward side EA
* inner: 0.5 * 300 / ((1 + s/2pi 20k) (1 + s/2pi 2meg) (1 + s/2pi 8meg)), back side VOUT, forward side CB

* outer loop
eo1 o1 0 EA 0 -200
ro1 o1 o2 1k
co1 o2 0 {1/(2*3.141592653589793*1k*10k)}
eo2 o3 0 o2 0 1
ro2 o3 o4 1k
co2 o4 0 {1/(2*3.141592653589793*1k*1.5meg)}
eo3 o5 0 o4 0 1
rsource_outer o5 DIV 100k
rload_outer EA 0 900k

* inner loop
ei1 i1 0 CB 0 -300
ri1 i1 i2 1k
ci1 i2 0 {1/(2*3.141592653589793*1k*20k)}
ei2 i3 0 i2 0 1
ri2 i3 i4 1k
ci2 i4 0 {1/(2*3.141592653589793*1k*2meg)}
ei3 i5 0 i4 0 1
rsource_inner i5 VOUT 10k
rload_inner CB 0 10k
cload_inner CB 0 {1/(2*3.141592653589793*5k*8meg)}

* probes
vouter EA DIV dc 0 ac @OUTER_V@
iouter 0 EA dc 0 ac @OUTER_I@
vinner CB VOUT dc 0 ac @INNER_V@
iinner 0 CB dc 0 ac @INNER_I@
