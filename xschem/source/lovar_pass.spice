.subckt lovar_pass VIN VSS VOUT gate_small gate_large sense_small_drain sense_large_drain sense threshold bias_shift bias_compare
+ enable_vin enable_vin_n

* small pass device
XMP1 VOUT gate_small VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16 ; 16 unit fingers, above 5 mA at ss_cold with the gate at 0.3 V, and enough replica current to pull gate_large down in dropout

* large pass device
XMP2A VOUT gate_large VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16 ; 16 unit fingers, eight rows make 2560 um
XMP2B VOUT gate_large VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16 ; unit row
XMP2C VOUT gate_large VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16 ; unit row
XMP2D VOUT gate_large VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16 ; unit row
XMP2E VOUT gate_large VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16 ; unit row
XMP2F VOUT gate_large VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16 ; unit row
XMP2G VOUT gate_large VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16 ; unit row
XMP2H VOUT gate_large VIN VIN sg13_hv_pmos w=320u l=0.4u ng=16 ; unit row

* sense devices, 1/200 of each pass device, inside the array
XMSENSE1 sense_small_drain gate_small VIN VIN sg13_hv_pmos w=1.6u l=0.4u ng=1 ; 320 um of MP1 over 200
XMSENSE2 sense_large_drain gate_large VIN VIN sg13_hv_pmos w=12.8u l=0.4u ng=1 ; 2560 um of MP2 over 200

* shifter bias
XMB1 bias_shift bias_shift VSS VSS sg13_hv_nmos w=2u l=2u ; 0.5 uA from the bias block
XMB2 replica_drain bias_shift VSS VSS sg13_hv_nmos w=26u l=2u ng=13 ; 6.5 uA offset, MP2 onset near 1.8 mA
XMB3 clamp_bottom bias_shift VSS VSS sg13_hv_nmos w=0.4u l=4u ; 0.05 uA clamp stack, MP2 idles near 30 uA

* replica of MP1
XMR1 replica_source gate_small VIN VIN sg13_hv_pmos w=1u l=0.4u ; 1/320 of MP1
XMR2 replica_drain large_on_n replica_source VIN sg13_hv_pmos w=4u l=0.4u ; off in the small state

* dropout assist
XMA replica_drain gate_small VOUT VIN sg13_hv_pmos w=16u l=0.4u ng=2 ; conducts only once MP1's gate sits a threshold below its drain, that is with MP1 in triode, and adds to the replica's excess

* excess current mirror
XMN1 replica_drain replica_drain VSS VSS sg13_hv_nmos w=2u l=1u ; unit
XMN2 large_drive replica_drain VSS VSS sg13_hv_nmos w=8u l=1u ng=4 ; four units, MP2 at the replica density less the offset, so the large state adds a loop gain of about eight and not thirty
XMD large_drive large_drive VIN VIN sg13_hv_pmos w=4u l=0.4u ; 1/640 of MP2
XRF1 gate_large large_mid VSS rppd w=0.5u l=58u ; half of 60 kOhm: with MP2's 5 pF the large path's pole sits near 0.5 MHz, where MP2's eightfold share no longer rings with the 100 pF near 10 MHz
XRF2 large_mid large_drive VSS rppd w=0.5u l=58u ; second half, drawn above the first

* release clamp
XMS2 clamp_middle clamp_middle VIN VIN sg13_hv_pmos w=4u l=0.4u ; copy of XMD
XMS3 clamp_bottom clamp_bottom clamp_middle clamp_middle sg13_hv_pmos w=80u l=0.4u ng=4 ; copy of XMF
XCS clamp_bottom VIN cap_cmim w=20u l=20u ; holds the follower gate while gate_large falls
XMF clamp_drain clamp_bottom large_drive large_drive sg13_hv_pmos w=80u l=0.4u ng=4 ; follower, about 300 uA on release
XMF2 clamp_drain large_on VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 ; carries the release current

* turn-off pull-up
XMU0 pull_bias pull_bias VIN VIN sg13_hv_pmos w=2.5u l=4u ; own diode, off the threshold line, so that the pull-up's drain swing cannot kick the comparator
XMU1 large_drive pull_bias VIN VIN sg13_hv_pmos w=80u l=4u ng=10 ; 32 diodes, 16 uA, so MP2 turns off at a steady slew once MP1 carries no excess
XMU2 pull_bias bias_shift pull_switch VSS sg13_hv_nmos w=2u l=2u ; one bias unit, 0.5 uA
XMU3 pull_switch large_on VSS VSS sg13_hv_nmos w=1u l=0.5u ; large state only

* park switch
XMP gate_large large_on VIN VIN sg13_hv_pmos w=4u l=0.4u ; holds MP2 off

* threshold mirror
XMT0 threshold threshold VIN VIN sg13_hv_pmos w=2u l=4u ; 0.40 uA from the bias block
XMT1 sense threshold VIN VIN sg13_hv_pmos w=2u l=4u ; unit
XMT2 sense threshold VIN VIN sg13_hv_pmos w=2u l=4u ; unit
XMT3 sense threshold unit_source VIN sg13_hv_pmos w=2u l=4u ; unit removed in the large state
XMT4 unit_source large_on VIN VIN sg13_hv_pmos w=1u l=0.4u ; switch on the source side, away from the sense node
XMT5 sense enable_vin VIN VIN sg13_hv_pmos w=1u l=0.45u ; precharges the sense node while disabled, so enable starts in the small state

* comparator gain stage
XMC0 bias_compare bias_compare VSS VSS sg13_hv_nmos w=2u l=2u ; 0.5 uA from the bias block
XMC1 decision sense VIN VIN sg13_hv_pmos w=2u l=0.4u ; trips about 0.6 V below VIN
XMC2 decision bias_compare VSS VSS sg13_hv_nmos w=2u l=2u ; 0.5 uA load, flows in the large state only
XMC3 decision enable_vin_n VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; defined level while disabled

* large_on logic
XML1 large_on_n decision VIN VIN sg13_hv_pmos w=1u l=0.4u ; nand with enable
XML2 large_on_n enable_vin VIN VIN sg13_hv_pmos w=1u l=0.4u ; nand with enable
XML3 large_on_n decision nand_mid VSS sg13_hv_nmos w=2u l=0.5u ; nand with enable
XML4 nand_mid enable_vin VSS VSS sg13_hv_nmos w=2u l=0.5u ; nand with enable
XML5 large_on large_on_n VIN VIN sg13_hv_pmos w=4u l=0.4u ; drives the switch gates
XML6 large_on large_on_n VSS VSS sg13_hv_nmos w=2u l=0.5u ; drives the switch gates

.ends
