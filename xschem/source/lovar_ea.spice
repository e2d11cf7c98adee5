.subckt lovar_ea VIN VSS VOUT feedback reference_soft gate_small bias_ea boost enable_vin enable_vin_n

* bias input
XMNB0 bias_ea bias_ea VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; diode for the 1 uA from the bias block
XMNB1 boost bias_ea VSS VSS sg13_hv_nmos w=2u l=2.7u ng=1 ; 0.75 uA into the master diode, for the no-load current
XMPB0 boost boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; master diode of the folded branches, fed by the bias block and the boost from the dynamic bias

* tail
XMNB7 tail_bias bias_ea VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; half copy, 0.5 uA into the tail diode
XMPB5 tail_bias tail_bias VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; tail diode, bias block only, so gm_ea and the outer crossover stay fixed under load
XMPT tail tail_bias VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; one unit, 0.5 uA, so gm_ea is small enough for cb to hold the zero-load pole above the crossover

* input pair
XM1 fold_a feedback tail tail sg13_lv_pmos w=8u l=1u ng=2 ; weak inversion for gm/I, 1 mV offset sigma
XM2 fold_b reference_soft tail tail sg13_lv_pmos w=8u l=1u ng=2 ; matched to XM1

* folding sinks
XMNS1 fold_a vbn VSS VSS sg13_lv_nmos w=24u l=8u ng=3 ; three units: half the tail plus two branch units, 8u by 8u each because their mismatch, scaled by the boost, sets the offset
XMNS2 fold_b vbn VSS VSS sg13_lv_nmos w=24u l=8u ng=3 ; matched to XMNS1
XMNB2 vbn vbn VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ; sink unit diode
XMPB1 vbn boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; one master unit into the sink diode

* cascodes
XMNC1 out_a vcn fold_a VSS sg13_hv_nmos w=4u l=0.5u ng=2 ; mirror-side cascode, hv for the VIN swing
XMNC2 gate_small vcn fold_b VSS sg13_hv_nmos w=4u l=0.5u ng=2 ; output cascode, low impedance source for cb
XMNB3 vcn vcn vcn_low VSS sg13_hv_nmos w=1u l=3u ng=1 ; eight times the cascode density, so the fold nodes sit at 0.13 to 0.4 V from 0 to 20 mA over the corners
XMNB4 vcn_low vbn VSS VSS sg13_lv_nmos w=32u l=8u ng=4 ; four units forced to one unit of current, so it sits in triode
XMPB2 vcn boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; one unit into the cascode bias

* pmos mirror
XMPM1 mirror_a out_a VIN VIN sg13_hv_pmos w=32u l=4u ng=4 ; sixteen times the first 8u by 1u for matching at its W/L of 8, because a lower W/L kept gate_small 0.37 V below VIN after a release
XMPM2 mirror_b out_a VIN VIN sg13_hv_pmos w=32u l=4u ng=4 ; matched to XMPM1
XMPC1 out_a vcp mirror_a VIN sg13_hv_pmos w=8u l=0.5u ng=2 ; mirror cascode
XMPC2 gate_small vcp mirror_b VIN sg13_hv_pmos w=8u l=0.5u ng=2 ; output cascode
XMPB3 vcp vcp VIN VIN sg13_hv_pmos w=1u l=2u ng=1 ; about a tenth of the cascode's density, so vcp follows the boosted branch current
XMNB5 vcp vbh VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; one unit from the hv copy
XMNB6 vbh vbh VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; hv diode for the vcp branch
XMPB4 vbh boost VIN VIN sg13_hv_pmos w=10u l=1u ng=1 ; one master unit

* compensation
XCB VOUT fold_b cap_cmim w=37u l=37u ; cb of 2 pF into the output cascode source, sets the zero-load pole above the crossover

* power down
XMPD1 gate_small release VIN VIN sg13_hv_pmos w=20u l=0.45u ng=2 ; holds the pass gate at VIN until the release, sourcing the cascode current meanwhile
XMPD2 boost enable_vin VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 ; turns every pmos source off
XMPD4 tail_bias enable_vin VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 ; turns the tail off
XMPD3 vcp enable_vin VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 ; cascode gate to VIN
XMND1 tail enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; clamps the tail and the input well
XMND2 vbn enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; sinks off
XMND3 vbh enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; vcp branch off

* release discharge
* Once VOUT overshoots, the ea drives gate_small into VIN and MP1 stops; the mirror's output current then
* spills through XMCATCH into a mirror that discharges VOUT. At tt the path raised no-load Iq by its
* 0.5 uA reference and about 0.05 uA more; other corners were not measured.
XMNR catch_ref bias_ea VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; half copy, 0.5 uA into the catch reference
XMPR catch_ref catch_ref VIN VIN sg13_hv_pmos w=1u l=2u ng=1 ; catch reference, fixed so that the boost cannot lower it
XMCATCH release_catch catch_ref gate_small VIN sg13_hv_pmos w=2u l=0.5u ng=1 ; conducts once gate_small is within a threshold of VIN
XMRD release_catch release_catch VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; diode for the spilled current
XMRO VOUT release_catch VSS VSS sg13_hv_nmos w=20u l=1u ng=20 ; twenty units of the spilled current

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

.ends lovar_ea
