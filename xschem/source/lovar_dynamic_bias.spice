.subckt lovar_dynamic_bias VIN VSS VOUT sense_small_drain sense_large_drain bias_sense boost sense enable_vin

* cascodes to the level of VOUT
XMSC1 mirror_small vout_ref sense_small_drain VIN sg13_hv_pmos w=5u l=0.4u ng=1 ; MP1's sense, 25 uA at most
XMSC2 mirror_large vout_ref sense_large_drain VIN sg13_hv_pmos w=20u l=0.4u ng=4 ; MP2's sense, wide so its vsg stays near threshold at 100 uA
XMSD vout_ref vout_ref VOUT VIN sg13_hv_pmos w=2u l=0.4u ng=1 ; reference diode one vsg below VOUT
XMB0 bias_sense bias_sense VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; diode for the 0.25 uA from the bias block
XMN3 vout_ref bias_sense VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; fixed current, so the cascodes have no zero-current state

* mirrors
XMN0A mirror_small mirror_small VSS VSS sg13_hv_nmos w=10u l=1u ng=10 ; ten units carry MP1's sense current
XMN0B mirror_large mirror_large VSS VSS sg13_hv_nmos w=10u l=1u ng=10 ; ten units carry MP2's sense current
XMN2A sense mirror_small VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; one unit; MP1's narrow sense finger reads about 1.1 times its width ratio
XMN2B sense mirror_large VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; one unit, summed with MP1's share for the comparator

* boost from MP1's share only
* MP1's current sets the gate node's gm that the cb loop sees, while MP2 sits behind its slow gate path.
* The boost follows the load only slowly: a fast boost lifts the folding sinks before the ea's pmos
* mirror follows, pulls gate_small down and raises MP1's current, a loop that oscillates at light load.
XRB1 mirror_small boost_filter_a VSS rhigh w=0.5u l=256u ; three segments, 2 MOhm with XCBF
XRB2 boost_filter_a boost_filter_b VSS rhigh w=0.5u l=256u ; filter corner near 16 kHz
XRB3 boost_filter_b boost_gate VSS rhigh w=0.5u l=256u ; segment
XCBF boost_gate VSS cap_cmim w=58u l=58u ; 5 pF
XMN1 boost_drain boost_gate VSS VSS sg13_hv_nmos w=10u l=1u ng=10 ; ten units, MP1's sense current into the ea master
XML boost_limit bias_sense boost_drain VSS sg13_hv_nmos w=24u l=2u ng=4 ; 12 units of the 0.25 uA diode, so the boost saturates near 3 uA, where the ea's cascode bias still leaves the input pair its headroom
XME boost enable_vin boost_limit VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; opens the boost while disabled

* wire loads
C1 sense_small_drain VSS 10f ; wire load estimate
C3 sense_large_drain VSS 10f ; wire load estimate
C2 sense VSS 20f ; wire load estimate, run to the comparator
.ends lovar_dynamic_bias
