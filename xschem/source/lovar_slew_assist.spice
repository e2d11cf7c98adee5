.subckt lovar_slew_assist VIN VSS VOUT gate_small boost

* The amplifier raises gate_small only with its idle branch current, a few mV/ns with the boost filter
* discharged, while MP2 comes in at eight times MP1's excess. A fast rise of VOUT is coupled into the
* kick node, and once XMK1 carries four times its idle current XMK3 pulls gate_small towards VIN.

* kick from VOUT
XCAB VOUT kick cap_cmim w=13u l=13u ; 0.25 pF, with XRK and the diode a high pass of about 70 ns
XRK kick kick_bias VSS rhigh w=0.5u l=38u ; 100 kOhm
XMK5 kick_bias boost VIN VIN sg13_hv_pmos w=2.5u l=1u ng=1 ; a quarter of the ea's master unit
XMKB kick_bias kick_bias VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; sets the idle level of the kick node

* dead band and pull-up
XMK1 pull_gate kick VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; copy of XMKB, a quarter of XMK4 when VOUT is steady
XMK4 pull_gate boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; one master unit: the dead band, tracking the boost
XMK2 pull_gate pull_gate VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 ; takes XMK1's current above the dead band
XMK3 gate_small pull_gate VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1 ; twice XMK2 into gate_small

* wire loads
C1 kick VSS 5f ; wire load estimate
C2 pull_gate VSS 5f ; wire load estimate
C3 gate_small VSS 5f ; wire load estimate, XMK3 placed at MP1's gate
.ends lovar_slew_assist
