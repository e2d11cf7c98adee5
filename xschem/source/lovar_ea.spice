.subckt lovar_ea VIN VSS VOUT feedback reference_soft gate_small bias_ea boost enable_vin enable_vin_n

* bias input
XMNB0 bias_ea bias_ea VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; diode for the 1 uA from the bias block
XMNB1 boost bias_ea VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; 1:1 copy into the master diode
XMPB0 boost boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; master diode, fed by the bias block and the boost from the dynamic bias

* tail
XMPT tail boost VIN VIN sg13_hv_pmos w=20u l=1u ng=2 ; two units, 2 uA idle, so that each folded branch keeps two units for the cascode gm that damps the cb loop

* input pair
XM1 fold_a feedback tail tail sg13_lv_pmos w=8u l=1u ng=2 ; weak inversion for gm/I, 1 mV offset sigma
XM2 fold_b reference_soft tail tail sg13_lv_pmos w=8u l=1u ng=2 ; matched to XM1

* folding sinks
XMNS1 fold_a vbn VSS VSS sg13_lv_nmos w=6u l=2u ng=3 ; three units: half the tail plus two branch units
XMNS2 fold_b vbn VSS VSS sg13_lv_nmos w=6u l=2u ng=3 ; matched to XMNS1
XMNB2 vbn vbn VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; sink unit diode
XMPB1 vbn boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; one master unit into the sink diode

* cascodes
XMNC1 out_a vcn fold_a VSS sg13_hv_nmos w=4u l=0.5u ng=2 ; mirror-side cascode, hv for the VIN swing
XMNC2 gate_small vcn fold_b VSS sg13_hv_nmos w=4u l=0.5u ng=2 ; output cascode, low impedance source for cb
XMNB3 vcn vcn vcn_low VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; weak diode lifts vcn above the cascode vgs
XMNB4 vcn_low vbn VSS VSS sg13_lv_nmos w=8u l=2u ng=4 ; four units forced to one unit of current, so it sits in triode
XMPB2 vcn boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; one unit into the cascode bias

* pmos mirror
XMPM1 mirror_a out_a VIN VIN sg13_hv_pmos w=8u l=1u ng=2 ; mirror, diode through its cascode
XMPM2 mirror_b out_a VIN VIN sg13_hv_pmos w=8u l=1u ng=2 ; matched to XMPM1
XMPC1 out_a vcp mirror_a VIN sg13_hv_pmos w=8u l=0.5u ng=2 ; mirror cascode
XMPC2 gate_small vcp mirror_b VIN sg13_hv_pmos w=8u l=0.5u ng=2 ; output cascode
XMPB3 vcp vcp VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1 ; weak diode sets vcp one vsg plus margin below VIN
XMNB5 vcp vbh VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; one unit from the hv copy
XMNB6 vbh vbh VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; hv diode for the vcp branch
XMPB4 vbh boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; one master unit

* compensation
XCB VOUT fold_b cap_cmim w=26u l=26u ; cb of 1 pF into the output cascode source, small enough to damp the cb loop

* power down
XMPD1 gate_small release VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2 ; holds the pass gate at VIN until the release, sourcing the cascode current meanwhile
XMPD2 boost enable_vin VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 ; turns every pmos source off
XMPD3 vcp enable_vin VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 ; cascode gate to VIN
XMND1 tail enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; clamps the tail and the input well
XMND2 vbn enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; sinks off
XMND3 vbh enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; vcp branch off

* delayed release of the pass gate
* The output is held at VIN for about 1.5 us after enable, so that cb charges through the cascode
* from this switch and not from the pass gate, which would otherwise fall and turn MP1 fully on.
XMRL1 release_ramp enable_vin_n VIN VIN sg13_hv_pmos w=0.3u l=10u ; weak charge, about 0.5 uA
XMRL2 release_ramp enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; fast discharge on disable
XCRL release_ramp VSS cap_cmim w=20u l=20u ; 0.6 pF sets the delay
XMRL3 release_n release_ramp VIN VIN sg13_hv_pmos w=1u l=0.45u ; inverter
XMRL4 release_n release_ramp VSS VSS sg13_hv_nmos w=1u l=0.45u ; inverter
XMRL5 release release_n VIN VIN sg13_hv_pmos w=1u l=0.45u ; inverter
XMRL6 release release_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; inverter

* wire loads
C1 fold_b VSS 20f ; wire load estimate, cb to cascode
C2 gate_small VSS 30f ; wire load estimate, ea to pass array
C3 tail VSS 10f ; wire load estimate
.ends lovar_ea
