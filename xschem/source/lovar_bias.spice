.subckt lovar_bias VIN VSS DVDD EN VREF reference_soft enable_vin enable_vin_n bias_ea bias_shift bias_compare
+ bias_sense threshold

* enable in the dvdd domain
XMD1 en_dvdd_n EN VSS VSS sg13_lv_nmos w=1u l=0.13u ; minimum inverter, dvdd never exceeds 1.32 V
XMD2 en_dvdd_n EN DVDD DVDD sg13_lv_pmos w=2u l=0.13u ; minimum inverter, dvdd never exceeds 1.32 V
C6 EN VSS 50f ; wire load estimate
C7 DVDD VSS 50f ; wire load estimate

* enable level shifter
XML1 shift_n EN shift_pull VSS sg13_hv_nmos w=4u l=0.45u ; beats the keeper with EN at 1.08 V, ss cold
XML2 shift_pull DVDD VSS VSS sg13_hv_nmos w=4u l=0.45u ; opens the pull-down when dvdd is absent
XML3 shift_n shift VIN VIN sg13_hv_pmos w=0.3u l=10u ; weak keeper for the off state
XML4 shift_n pgate VIN VIN sg13_hv_pmos w=1u l=4u ; quarter-unit copy of the reference, turns the shifter off when dvdd goes
XCL1 VIN shift_n cap_cmim w=6u l=6u ; presets the off state as VIN rises
XML5 shift shift_n VIN VIN sg13_hv_pmos w=0.3u l=4u ; weak, so that en_dvdd_n can pull shift down
XML6 shift shift_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; inverter pull-down
XML7 shift en_dvdd_n VSS VSS sg13_hv_nmos w=4u l=0.45u ; fast turn-off with dvdd present

* run buffers
XMR1 run_n shift VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic inverter
XMR2 run_n shift VIN VIN sg13_hv_pmos w=2u l=0.45u ; logic inverter
XMR3 run run_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic inverter
XMR4 run run_n VIN VIN sg13_hv_pmos w=2u l=0.45u ; logic inverter

* constant-gm reference
XMREF ngate ngate VSS VSS sg13_hv_nmos w=4u l=3u ; unit device, long against drain-induced barrier lowering
XMC2 pgate ngate core_source VSS sg13_hv_nmos w=32u l=3u ng=8 ; eight units, ln 8 across the resistor
XRC1 core_source core_mid VSS rppd w=0.5u l=275u ; sets 0.25 uA with its twin
XRC2 core_mid VSS VSS rppd w=0.5u l=275u ; sets 0.25 uA with its twin
XMC3 pgate pgate VIN VIN sg13_hv_pmos w=4u l=4u ; unit source of 0.25 uA, long for output resistance
XMC4 ngate pgate VIN VIN sg13_hv_pmos w=4u l=4u ; unit source of 0.25 uA, long for output resistance
C1 pgate VSS 20f ; wire load estimate
C2 ngate VSS 20f ; wire load estimate

* reference power-down
XMP1 pgate run VIN VIN sg13_hv_pmos w=1u l=0.45u ; holds the mirror off
XMP2 ngate run_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; holds the mirror off

* bias good
XMG1 good pgate VIN VIN sg13_hv_pmos w=4u l=4u ; one unit against the replica
XMG2 good ngate good_source VSS sg13_hv_nmos w=32u l=3u ng=8 ; replica of the core pair, trips at half the current
XRG1 good_source good_mid1 VSS rppd w=0.5u l=275u ; twice the core resistor
XRG2 good_mid1 good_mid2 VSS rppd w=0.5u l=275u ; twice the core resistor
XRG3 good_mid2 good_mid3 VSS rppd w=0.5u l=275u ; twice the core resistor
XRG4 good_mid3 VSS VSS rppd w=0.5u l=275u ; twice the core resistor
XMG3 good run_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; reset while off
XMG4 good_n good VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic inverter
XMG5 good_n good VIN VIN sg13_hv_pmos w=2u l=0.45u ; logic inverter
XMG6 bias_good good_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic inverter
XMG7 bias_good good_n VIN VIN sg13_hv_pmos w=2u l=0.45u ; logic inverter

* start-up
XMK1 ngate bias_good start_source VIN sg13_hv_pmos w=0.3u l=10u ; about 1 uA at 2.5 V into the diode, off once bias good
XMK2 start_source run_n VIN VIN sg13_hv_pmos w=1u l=0.45u ; no kick while off

* undervoltage lockout
XMU1 uvlo_diode uvlo_diode VIN VIN sg13_hv_pmos w=4u l=2u ; one vsg of the trip point
XMU2 uvlo_diode ngate VSS VSS sg13_hv_nmos w=2u l=3u ; half a unit
XMU3 uvlo_sense uvlo_diode uvlo_foot VSS sg13_hv_nmos w=4u l=2u ; one vgs of the trip point
XMU4 uvlo_foot run VSS VSS sg13_hv_nmos w=2u l=0.45u ; open while off, because uvlo_diode then floats near VIN
XMU5 uvlo_sense pgate VIN VIN sg13_hv_pmos w=2u l=4u ; half a unit
XMU6 uvlo_hyst pgate VIN VIN sg13_hv_pmos w=4u l=4u ; a unit more before the trip, for hysteresis
XMU7 uvlo_sense uvlo_ok uvlo_hyst VIN sg13_hv_pmos w=1u l=0.45u ; hysteresis switch
XMU8 uvlo_sense run VIN VIN sg13_hv_pmos w=1u l=0.45u ; reads low supply while off
XMU9 uvlo_ok uvlo_sense VSS VSS sg13_hv_nmos w=1u l=0.45u ; logic inverter
XMU10 uvlo_ok uvlo_sense VIN VIN sg13_hv_pmos w=2u l=0.45u ; logic inverter

* enable gate
XME1 enable_raw_n run VIN VIN sg13_hv_pmos w=1u l=0.45u ; nand
XME2 enable_raw_n bias_good VIN VIN sg13_hv_pmos w=1u l=0.45u ; nand
XME3 enable_raw_n uvlo_ok VIN VIN sg13_hv_pmos w=1u l=0.45u ; nand
XME4 enable_raw_n run nand_1 VSS sg13_hv_nmos w=2u l=0.45u ; nand, three in series
XME5 nand_1 bias_good nand_2 VSS sg13_hv_nmos w=2u l=0.45u ; nand, three in series
XME6 nand_2 uvlo_ok VSS VSS sg13_hv_nmos w=2u l=0.45u ; nand, three in series
XME7 enable_vin enable_raw_n VSS VSS sg13_hv_nmos w=2u l=1u ; drives three blocks, long for edges of about 1 ns
XME8 enable_vin enable_raw_n VIN VIN sg13_hv_pmos w=4u l=1u ; drives three blocks, long for edges of about 1 ns
XME9 enable_vin_n enable_vin VSS VSS sg13_hv_nmos w=2u l=1u ; drives three blocks, long for edges of about 1 ns
XME10 enable_vin_n enable_vin VIN VIN sg13_hv_pmos w=4u l=1u ; drives three blocks, long for edges of about 1 ns
C3 enable_vin VSS 30f ; wire load estimate
C4 enable_vin_n VSS 30f ; wire load estimate

* current outputs
XMO1 ea_drain pgate VIN VIN sg13_hv_pmos w=16u l=4u ng=4 ; four units, 1.0 uA
XMO2 bias_ea enable_vin_n ea_drain VIN sg13_hv_pmos w=2u l=0.45u ; series switch, a few mV at 1 uA
XMO3 shift_drain pgate VIN VIN sg13_hv_pmos w=8u l=4u ng=2 ; two units, 0.5 uA
XMO4 bias_shift enable_vin_n shift_drain VIN sg13_hv_pmos w=2u l=0.45u ; series switch
XMO5 compare_drain pgate VIN VIN sg13_hv_pmos w=8u l=4u ng=2 ; two units, 0.5 uA
XMO6 bias_compare enable_vin_n compare_drain VIN sg13_hv_pmos w=2u l=0.45u ; series switch
XMO7 ea_drain enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; steers to VSS while disabled, so the drain never swings from VIN
XMO8 shift_drain enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; steers to VSS while disabled
XMO9 compare_drain enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; steers to VSS while disabled
XMO10 sense_bias_drain pgate VIN VIN sg13_hv_pmos w=4u l=4u ; one unit, 0.25 uA for the sense cascode reference
XMO11 bias_sense enable_vin_n sense_bias_drain VIN sg13_hv_pmos w=2u l=0.45u ; series switch
XMO12 sense_bias_drain enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; steers to VSS while disabled

* soft start
XMS1 soft_in enable_vin VREF VSS sg13_hv_nmos w=2u l=0.45u ; series switch, open without VIN
C8 VREF VSS 50f ; wire load estimate
XRS1 soft_in soft_mid1 VSS rppd w=0.5u l=360u ; tau 3.3 us with the capacitor
XRS2 soft_mid1 soft_mid2 VSS rppd w=0.5u l=360u ; tau 3.3 us with the capacitor
XRS3 soft_mid2 soft_mid3 VSS rppd w=0.5u l=360u ; tau 3.3 us with the capacitor
XRS4 soft_mid3 reference_soft VSS rppd w=0.5u l=360u ; tau 3.3 us with the capacitor
XCS1 reference_soft VSS cap_cmim w=54u l=54u ; 4.4 pF
XMS2 reference_soft enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; discharge until enabled

* threshold current
XMT1 threshold_tail pgate VIN VIN sg13_hv_pmos w=4u l=4u ; one unit of tail
XMT2 threshold_mirror reference_soft threshold_tail VIN sg13_hv_pmos w=1u l=4u ; narrow, so the tail sits high enough to drive the output gate
XMT3 threshold_gate threshold_source threshold_tail VIN sg13_hv_pmos w=1u l=4u ; narrow, so the tail sits high enough to drive the output gate
XMT4 threshold_mirror threshold_mirror VSS VSS sg13_hv_nmos w=2u l=2u ; mirror load
XMT5 threshold_gate threshold_mirror VSS VSS sg13_hv_nmos w=2u l=2u ; mirror load
XCT1 threshold_gate VSS cap_cmim w=6u l=6u ; dominant pole, small enough to track the soft start within 1 us
XMT6 threshold threshold_gate threshold_source VSS sg13_hv_nmos w=20u l=1u ng=4 ; wide for a low gate voltage at ss cold
XMT7 threshold_gate enable_vin_n VSS VSS sg13_hv_nmos w=1u l=0.45u ; sink off while disabled
XRT1 threshold_source threshold_mid1 VSS rppd w=0.5u l=365u ; 1.5 MOhm, 0.4 uA at 0.6 V
XRT2 threshold_mid1 threshold_mid2 VSS rppd w=0.5u l=365u ; 1.5 MOhm, 0.4 uA at 0.6 V
XRT3 threshold_mid2 threshold_mid3 VSS rppd w=0.5u l=365u ; 1.5 MOhm, 0.4 uA at 0.6 V
XRT4 threshold_mid3 threshold_mid4 VSS rppd w=0.5u l=365u ; 1.5 MOhm, 0.4 uA at 0.6 V
XRT5 threshold_mid4 threshold_mid5 VSS rppd w=0.5u l=365u ; 1.5 MOhm, 0.4 uA at 0.6 V
XRT6 threshold_mid5 threshold_mid6 VSS rppd w=0.5u l=365u ; 1.5 MOhm, 0.4 uA at 0.6 V
XRT7 threshold_mid6 threshold_mid7 VSS rppd w=0.5u l=365u ; 1.5 MOhm, 0.4 uA at 0.6 V
XRT8 threshold_mid7 VSS VSS rppd w=0.5u l=365u ; 1.5 MOhm, 0.4 uA at 0.6 V
.ends
