* compliant load sink: a kit nmos mirror, 1 to 10, fed by the bench current
* its output falls to zero as VOUT nears VSS, unlike an ideal sink
.subckt load_sink out control
XMD control control 0 0 sg13_lv_nmos w=20u l=0.5u ng=4
XMO out control 0 0 sg13_lv_nmos w=200u l=0.5u ng=40
.ends load_sink
