lovar load steps with 1 us edges: 0-1-0, 1-20-1 and 0-20-0 mA
.include spice/lovar.spice
.include benches/lib/load.spice
.include benches/lib/pins.spice
.param code=16
.options method=trap trtol=1 reltol=1e-4

vin VIN 0 pwl(0 0 1u {vdd})
vdvdd DVDD 0 pwl(0 0 1u {dvdd})
ven en_pulse 0 pwl(0 0 2u 0 2.01u {dvdd})
xpins VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 en_pulse pins
xdut VIN 0 VOUT VREF DVDD EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 lovar
cl VOUT 0 100p
vload_meter VOUT load_in 0
xload load_in load_control load_sink

* copies of MP2 and of the ea's output cascode on their terminal voltages: they read both
* currents without a probe inside the cells, so the figures hold on the extracted netlists
erep_source rep_source 0 VIN 0 1
erep_large rep_large 0 xdut.gate_large 0 1
erep_vout rep_vout 0 VOUT 0 1
vrep_mp2 rep_mp2_drain rep_vout 0
xrep_mp2 rep_mp2_drain rep_large rep_source rep_source sg13_hv_pmos w=2560u l=0.4u ng=128
erep_gate rep_gate 0 xdut.gate_small 0 1
vrep_branch rep_gate rep_branch_drain 0
erep_vcn rep_vcn 0 xdut.xea.vcn 0 1
erep_fold rep_fold 0 xdut.xea.fold_b 0 1
xrep_branch rep_branch_drain rep_vcn rep_fold 0 sg13_hv_nmos w=4u l=0.5u ng=2
erep_small_drain rep_small_drain 0 xdut.sense_small_drain 0 1
vrep_sense_small rep_sense_small rep_small_drain 0
xrep_sense_small rep_sense_small rep_gate rep_source rep_source sg13_hv_pmos w=1.6u l=0.4u ng=1
erep_large_drain rep_large_drain 0 xdut.sense_large_drain 0 1
vrep_sense_large rep_sense_large rep_large_drain 0
xrep_sense_large rep_sense_large rep_large rep_source rep_source sg13_hv_pmos w=12.8u l=0.4u ng=1

* load sequence, bench current is a tenth of the load
* edges at 60, 91, 122, 153, 184, 215, 246 and 277 us
iload 0 load_control pwl(0 0 60u 0 61u 0.1m 91u 0.1m 92u 0 122u 0 123u 0.1m 153u 0.1m 154u 2m
+ 184u 2m 185u 0.1m 215u 0.1m 216u 0 246u 0 247u 2m 277u 2m 278u 0)

.control
save v(VOUT) v(VIN) v(xdut.xpass.large_on) i(vload_meter) i(vrep_mp2) i(vrep_branch) i(vrep_sense_small) i(vrep_sense_large)
tran 20n 308u uic

* deviation after each edge from the level just before it; release edges also print their overshoot
let dev_max_mv = 0
let release_peak_v = 0
let release_settle_us = 0
let k = 0
foreach name 0to1_mv 1to0_mv 0to1_again_mv 1to20_mv 20to1_mv 1to0_again_mv 0to20_mv 20to0_mv
  let t_before = 60e-6 + k*31e-6 - 0.1e-6
  let t_after = t_before + 30e-6
  let k = k + 1
  meas tran level find v(VOUT) at=$&t_before
  meas tran high max v(VOUT) from=$&t_before to=$&t_after
  meas tran low min v(VOUT) from=$&t_before to=$&t_after
  let dev = (high - level)*1000
  if (level - low)*1000 > dev
    let dev = (level - low)*1000
  end
  echo "dev_$name = $&dev"
  if dev > dev_max_mv
    let dev_max_mv = dev
  end
  if k = 2 | k = 5 | k = 6 | k = 8
    let over = (high - level)*1000
    echo "over_$name = $&over"
    if high > release_peak_v
      let release_peak_v = high
    end
    let t_final = t_after - 2e-6
    meas tran final avg v(VOUT) from=$&t_final to=$&t_after
    let band_high = final*1.02
    let t_edge_end = t_before + 1.1e-6
    meas tran t_back when v(VOUT)=$&band_high fall=last from=$&t_edge_end to=$&t_after
    let settle = (t_back - t_edge_end)*1e6
    if high < band_high
      let settle = 0
    end
    if settle > release_settle_us
      let release_settle_us = settle
    end
  end
end
echo "dev_max_mv = $&dev_max_mv"
echo "release_peak_v = $&release_peak_v"
echo "release_settle_us = $&release_settle_us"

* ea cascode branch at the end of every dwell (0, 1, 0, 1, 20, 1, 0 and 20 mA), over its no-load value
let branch = i(vrep_branch)
meas tran branch_noload find branch at=59u
let branch_min = branch_noload
foreach t_read 90 121 152 183 214 245 276
  let t_at = $t_read*1e-6
  meas tran branch_level find branch at=$&t_at
  if branch_level < branch_min
    let branch_min = branch_level
  end
end
let branch_noload_ua = branch_noload*1e6
let branch_min_ua = branch_min*1e6
let branch_ratio = branch_min/branch_noload
echo "branch_noload_ua = $&branch_noload_ua"
echo "branch_min_ua = $&branch_min_ua"
echo "branch_ratio = $&branch_ratio"

* sensed current over the load at the end of the 1 mA and 20 mA dwells, in units of the 1/200 design ratio
let sensed = i(vrep_sense_small) + i(vrep_sense_large)
meas tran sensed_1 find sensed at=90u
meas tran load_1 find i(vload_meter) at=90u
meas tran sensed_20 find sensed at=183u
meas tran load_20 find i(vload_meter) at=183u
let sense_ratio_1ma = 200*sensed_1/load_1
let sense_ratio_20ma = 200*sensed_20/load_20
echo "sense_ratio_1ma = $&sense_ratio_1ma"
echo "sense_ratio_20ma = $&sense_ratio_20ma"

* handover time on the 0 to 20 mA edge: from the load at 1.2 mA to MP2 carrying a tenth of it
meas tran t_cross when i(vload_meter)=1.2m rise=1 from=246u
let half = v(VIN)[length(time)-1]/2
meas tran t_on when v(xdut.xpass.large_on)=$&half rise=1 from=246u
let share = i(vrep_mp2) - 0.1*i(vload_meter)
meas tran t_mp2 when share=0 rise=1 from=$&t_cross
let t_comparator_ns = (t_on - t_cross)*1e9
let t_handover_ns = (t_mp2 - t_cross)*1e9
echo "t_comparator_ns = $&t_comparator_ns"
echo "t_handover_ns = $&t_handover_ns"
.endc
.end
