.subckt lovar_dynamic_bias VIN VSS VOUT gate_small gate_large boost sense enable_vin

* sense devices, 1/200 of each pass device
XMS1 sense_drain gate_small VIN VIN sg13_hv_pmos w=1.6u l=0.4u ng=1 ; 320 um of MP1 over 200
XMS2 sense_drain gate_large VIN VIN sg13_hv_pmos w=12.8u l=0.4u ng=1 ; 2560 um of MP2 over 200

* cascode to the level of VOUT
XMSC sense_mirror vout_ref sense_drain VIN sg13_hv_pmos w=20u l=0.4u ng=4 ; wide, so its vsg stays near threshold
XMSD vout_ref vout_ref VOUT VIN sg13_hv_pmos w=2u l=0.4u ng=1 ; one tenth of XMSC at a tenth of the current

* mirror
XMN0 sense_mirror sense_mirror VSS VSS sg13_hv_nmos w=10u l=1u ng=10 ; ten units carry the whole sense current
XMN1 boost_drain sense_mirror VSS VSS sg13_hv_nmos w=1u l=4u ng=1 ; long, so the boost reaches about 2 uA at 20 mA and the EA runs at three times its idle current
XME boost enable_vin boost_drain VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; opens the boost while disabled
XMN2 sense sense_mirror VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; one unit; the narrow sense finger of MP1 reads about twice its width ratio, which this halves
XMN3 vout_ref sense_mirror VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; one unit biases the cascode reference

* wire loads
C1 sense_drain VSS 10f ; wire load estimate
C2 sense VSS 20f ; wire load estimate, run to the comparator
.ends lovar_dynamic_bias
