lovar_ea open-loop and closed-loop study with a lone 160 um pass device
.options method=trap reltol=1e-4
.param iload=1m
vin VIN 0 {vdd}
ven enable_vin 0 {vdd}
venn enable_vin_n 0 0
vref ref_src 0 0.6
rref ref_src reference_soft 10k
ibias VIN bias_ea 1u
xea VIN 0 VOUT feedback_ea reference_soft gate_small bias_ea boost enable_vin enable_vin_n lovar_ea
* stand-in pass device and divider
xmp VOUT gate_small VIN VIN sg13_hv_pmos w=160u l=0.4u ng=8
rtop VOUT feedback 240k
rbot feedback 0 240k
* loop break for ac, closed for dc
lbreak feedback feedback_ea 1e9
cbreak feedback_ea ac_in 1
vac ac_in 0 dc 0 ac 1
cl VOUT 0 100p
* compliant load
iload VIN load_ref {iload}
xml load_ref load_ref 0 0 sg13_hv_nmos w=20u l=1u ng=4
xmo VOUT load_ref 0 0 sg13_hv_nmos w=20u l=1u ng=4
.control
set num_threads=1
op
echo "vout_v = $&v(VOUT)"
echo "gate_v = $&v(gate_small)"
echo "fold_a_v = $&v(xea.fold_a)"
echo "fold_b_v = $&v(xea.fold_b)"
echo "tail_v = $&v(xea.tail)"
echo "vcn_v = $&v(xea.vcn)"
echo "vcp_v = $&v(xea.vcp)"
echo "pbias_v = $&v(xea.pbias)"
let ib = @n.xea.xmnc2.nsg13_hv_nmos[ids]
echo "branch_ua = $&ib"
let ivin = -i(vin)*1e6
echo "ivin_ua = $&ivin"
ac dec 20 100 1g
let loop = -v(feedback)/v(feedback_ea)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac f_unity when mag=0 fall=1
meas ac pm_raw find ph when mag=0 fall=1
meas ac dc_gain find mag at=100
let pm = 180+ph
meas ac pm_deg find pm when mag=0 fall=1
let vl=v(xea.vcn_low)
echo "vcn_low = $&vl"
.endc
.end
