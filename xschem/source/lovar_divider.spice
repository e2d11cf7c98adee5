.subckt lovar_divider VIN VSS DVDD VOUT feedback TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* upper string
XRU1 VOUT upper1 VSS rppd w=1u l=33.32u ; nine trim units, same width so the ratio tracks
XRU2 upper1 upper2 VSS rppd w=1u l=33.32u ; nine trim units
XRU3 upper2 upper3 VSS rppd w=1u l=33.32u ; nine trim units
XRU4 upper3 upper4 VSS rppd w=1u l=33.32u ; nine trim units
XRU5 upper4 upper5 VSS rppd w=1u l=33.32u ; nine trim units
XRU6 upper5 upper6 VSS rppd w=1u l=33.32u ; nine trim units
XRU7 upper6 upper7 VSS rppd w=1u l=33.32u ; nine trim units
XRU8 upper7 upper8 VSS rppd w=1u l=33.32u ; nine trim units
XRU9 upper8 upper9 VSS rppd w=1u l=33.32u ; nine trim units
XRU10 upper9 upper10 VSS rppd w=1u l=33.32u ; nine trim units
XRU11 upper10 upper11 VSS rppd w=1u l=33.32u ; nine trim units
XRU12 upper11 upper12 VSS rppd w=1u l=33.32u ; nine trim units
XRU13 upper12 upper13 VSS rppd w=1u l=33.32u ; nine trim units
XRU14 upper13 upper14 VSS rppd w=1u l=33.32u ; nine trim units
XRU15 upper14 upper15 VSS rppd w=1u l=33.32u ; nine trim units
XRU16 upper15 upper16 VSS rppd w=1u l=33.32u ; nine trim units
XRU17 upper16 upper17 VSS rppd w=1u l=33.32u ; nine trim units
XRU18 upper17 upper18 VSS rppd w=1u l=33.32u ; nine trim units
XRU19 upper18 upper19 VSS rppd w=1u l=33.32u ; nine trim units
XRU20 upper19 upper20 VSS rppd w=1u l=33.32u ; nine trim units
XRU21 upper20 upper21 VSS rppd w=1u l=33.32u ; nine trim units
XRU22 upper21 upper22 VSS rppd w=1u l=33.32u ; nine trim units
XRU23 upper22 upper23 VSS rppd w=1u l=33.32u ; nine trim units
XRU24 upper23 upper24 VSS rppd w=1u l=33.32u ; nine trim units
XRU25 upper24 upper25 VSS rppd w=1u l=33.32u ; nine trim units
XRU26 upper25 tap0 VSS rppd w=1u l=33.32u ; nine trim units

* trim window
XRW1 tap0 tap1 VSS rppd w=1u l=3.46u ; one trim unit, 960 ohm for 4.2 to 5.5 mV steps
XRW2 tap1 tap2 VSS rppd w=1u l=3.46u ; one trim unit
XRW3 tap2 tap3 VSS rppd w=1u l=3.46u ; one trim unit
XRW4 tap3 tap4 VSS rppd w=1u l=3.46u ; one trim unit
XRW5 tap4 tap5 VSS rppd w=1u l=3.46u ; one trim unit
XRW6 tap5 tap6 VSS rppd w=1u l=3.46u ; one trim unit
XRW7 tap6 tap7 VSS rppd w=1u l=3.46u ; one trim unit
XRW8 tap7 tap8 VSS rppd w=1u l=3.46u ; one trim unit
XRW9 tap8 tap9 VSS rppd w=1u l=3.46u ; one trim unit
XRW10 tap9 tap10 VSS rppd w=1u l=3.46u ; one trim unit
XRW11 tap10 tap11 VSS rppd w=1u l=3.46u ; one trim unit
XRW12 tap11 tap12 VSS rppd w=1u l=3.46u ; one trim unit
XRW13 tap12 tap13 VSS rppd w=1u l=3.46u ; one trim unit
XRW14 tap13 tap14 VSS rppd w=1u l=3.46u ; one trim unit
XRW15 tap14 tap15 VSS rppd w=1u l=3.46u ; one trim unit
XRW16 tap15 tap16 VSS rppd w=1u l=3.46u ; one trim unit
XRW17 tap16 tap17 VSS rppd w=1u l=3.46u ; one trim unit
XRW18 tap17 tap18 VSS rppd w=1u l=3.46u ; one trim unit
XRW19 tap18 tap19 VSS rppd w=1u l=3.46u ; one trim unit
XRW20 tap19 tap20 VSS rppd w=1u l=3.46u ; one trim unit
XRW21 tap20 tap21 VSS rppd w=1u l=3.46u ; one trim unit
XRW22 tap21 tap22 VSS rppd w=1u l=3.46u ; one trim unit
XRW23 tap22 tap23 VSS rppd w=1u l=3.46u ; one trim unit
XRW24 tap23 tap24 VSS rppd w=1u l=3.46u ; one trim unit
XRW25 tap24 tap25 VSS rppd w=1u l=3.46u ; one trim unit
XRW26 tap25 tap26 VSS rppd w=1u l=3.46u ; one trim unit
XRW27 tap26 tap27 VSS rppd w=1u l=3.46u ; one trim unit
XRW28 tap27 tap28 VSS rppd w=1u l=3.46u ; one trim unit
XRW29 tap28 tap29 VSS rppd w=1u l=3.46u ; one trim unit
XRW30 tap29 tap30 VSS rppd w=1u l=3.46u ; one trim unit
XRW31 tap30 tap31 VSS rppd w=1u l=3.46u ; one trim unit
XRW32 tap31 base VSS rppd w=1u l=3.46u ; one trim unit, puts tap16 exactly at mid-string

* lower string
XRL26 base lower25 VSS rppd w=1u l=33.32u ; nine trim units, mirror of the upper string
XRL25 lower25 lower24 VSS rppd w=1u l=33.32u ; nine trim units
XRL24 lower24 lower23 VSS rppd w=1u l=33.32u ; nine trim units
XRL23 lower23 lower22 VSS rppd w=1u l=33.32u ; nine trim units
XRL22 lower22 lower21 VSS rppd w=1u l=33.32u ; nine trim units
XRL21 lower21 lower20 VSS rppd w=1u l=33.32u ; nine trim units
XRL20 lower20 lower19 VSS rppd w=1u l=33.32u ; nine trim units
XRL19 lower19 lower18 VSS rppd w=1u l=33.32u ; nine trim units
XRL18 lower18 lower17 VSS rppd w=1u l=33.32u ; nine trim units
XRL17 lower17 lower16 VSS rppd w=1u l=33.32u ; nine trim units
XRL16 lower16 lower15 VSS rppd w=1u l=33.32u ; nine trim units
XRL15 lower15 lower14 VSS rppd w=1u l=33.32u ; nine trim units
XRL14 lower14 lower13 VSS rppd w=1u l=33.32u ; nine trim units
XRL13 lower13 lower12 VSS rppd w=1u l=33.32u ; nine trim units
XRL12 lower12 lower11 VSS rppd w=1u l=33.32u ; nine trim units
XRL11 lower11 lower10 VSS rppd w=1u l=33.32u ; nine trim units
XRL10 lower10 lower9 VSS rppd w=1u l=33.32u ; nine trim units
XRL9 lower9 lower8 VSS rppd w=1u l=33.32u ; nine trim units
XRL8 lower8 lower7 VSS rppd w=1u l=33.32u ; nine trim units
XRL7 lower7 lower6 VSS rppd w=1u l=33.32u ; nine trim units
XRL6 lower6 lower5 VSS rppd w=1u l=33.32u ; nine trim units
XRL5 lower5 lower4 VSS rppd w=1u l=33.32u ; nine trim units
XRL4 lower4 lower3 VSS rppd w=1u l=33.32u ; nine trim units
XRL3 lower3 lower2 VSS rppd w=1u l=33.32u ; nine trim units
XRL2 lower2 lower1 VSS rppd w=1u l=33.32u ; nine trim units
XRL1 lower1 VSS VSS rppd w=1u l=33.32u ; nine trim units

* tap switches by bank
XMA0 bank0 fine0 tap0 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; two in series keep the tap under 200 kohm at ss_cold, VIN 1.5 V
XMA1 bank0 fine1 tap1 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA2 bank0 fine2 tap2 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA3 bank0 fine3 tap3 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA4 bank0 fine4 tap4 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA5 bank0 fine5 tap5 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA6 bank0 fine6 tap6 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA7 bank0 fine7 tap7 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA8 bank1 fine0 tap8 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA9 bank1 fine1 tap9 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA10 bank1 fine2 tap10 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA11 bank1 fine3 tap11 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA12 bank1 fine4 tap12 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA13 bank1 fine5 tap13 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA14 bank1 fine6 tap14 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA15 bank1 fine7 tap15 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA16 bank2 fine0 tap16 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA17 bank2 fine1 tap17 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA18 bank2 fine2 tap18 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA19 bank2 fine3 tap19 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA20 bank2 fine4 tap20 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA21 bank2 fine5 tap21 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA22 bank2 fine6 tap22 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA23 bank2 fine7 tap23 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA24 bank3 fine0 tap24 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA25 bank3 fine1 tap25 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA26 bank3 fine2 tap26 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA27 bank3 fine3 tap27 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA28 bank3 fine4 tap28 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA29 bank3 fine5 tap29 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA30 bank3 fine6 tap30 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMA31 bank3 fine7 tap31 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0

* bank switches
XMB0 feedback coarse0 bank0 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMB1 feedback coarse1 bank1 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMB2 feedback coarse2 bank2 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0
XMB3 feedback coarse3 bank3 VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; as XMA0

* fine decoder on TRIM2 to TRIM0
XMF0P0 fine0_stack1 shift0 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; static nor, minimum drive is enough
XMF0P1 fine0_stack2 shift1 fine0_stack1 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF0P2 fine0 shift2 fine0_stack2 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF0N0 fine0 shift0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; static nor
XMF0N1 fine0 shift1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF0N2 fine0 shift2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF1P0 fine1_stack1 shift0_n VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF1P1 fine1_stack2 shift1 fine1_stack1 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF1P2 fine1 shift2 fine1_stack2 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF1N0 fine1 shift0_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF1N1 fine1 shift1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF1N2 fine1 shift2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF2P0 fine2_stack1 shift0 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF2P1 fine2_stack2 shift1_n fine2_stack1 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF2P2 fine2 shift2 fine2_stack2 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF2N0 fine2 shift0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF2N1 fine2 shift1_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF2N2 fine2 shift2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF3P0 fine3_stack1 shift0_n VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF3P1 fine3_stack2 shift1_n fine3_stack1 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF3P2 fine3 shift2 fine3_stack2 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF3N0 fine3 shift0_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF3N1 fine3 shift1_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF3N2 fine3 shift2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF4P0 fine4_stack1 shift0 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF4P1 fine4_stack2 shift1 fine4_stack1 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF4P2 fine4 shift2_n fine4_stack2 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF4N0 fine4 shift0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF4N1 fine4 shift1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF4N2 fine4 shift2_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF5P0 fine5_stack1 shift0_n VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF5P1 fine5_stack2 shift1 fine5_stack1 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF5P2 fine5 shift2_n fine5_stack2 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF5N0 fine5 shift0_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF5N1 fine5 shift1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF5N2 fine5 shift2_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF6P0 fine6_stack1 shift0 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF6P1 fine6_stack2 shift1_n fine6_stack1 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF6P2 fine6 shift2_n fine6_stack2 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF6N0 fine6 shift0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF6N1 fine6 shift1_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF6N2 fine6 shift2_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF7P0 fine7_stack1 shift0_n VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF7P1 fine7_stack2 shift1_n fine7_stack1 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF7P2 fine7 shift2_n fine7_stack2 VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMF7N0 fine7 shift0_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF7N1 fine7 shift1_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMF7N2 fine7 shift2_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0

* coarse decoder on TRIM4 and TRIM3
XMG0P0 coarse0_stack shift3 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMG0P1 coarse0 shift4 coarse0_stack VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMG0N0 coarse0 shift3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMG0N1 coarse0 shift4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMG1P0 coarse1_stack shift3_n VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMG1P1 coarse1 shift4 coarse1_stack VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMG1N0 coarse1 shift3_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMG1N1 coarse1 shift4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMG2P0 coarse2_stack shift3 VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMG2P1 coarse2 shift4_n coarse2_stack VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMG2N0 coarse2 shift3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMG2N1 coarse2 shift4_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMG3P0 coarse3_stack shift3_n VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMG3P1 coarse3 shift4_n coarse3_stack VIN sg13_hv_pmos w=1u l=0.4u ng=1 ; as XMF0P0
XMG3N0 coarse3 shift3_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0
XMG3N1 coarse3 shift4_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XMF0N0

* shifter for TRIM0
XMI0 trim0_n TRIM0 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum inverter, static input
XMJ0 trim0_n TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
XMN0 shift0_n TRIM0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; wins over the latch pmos at DVDD 1.08 V
XMM0 shift0 trim0_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; as XMN0
XMP0 shift0_n shift0 VIN VIN sg13_hv_pmos w=0.3u l=3u ng=1 ; weak against the pull-down
XMQ0 shift0 shift0_n VIN VIN sg13_hv_pmos w=0.3u l=6u ng=1 ; weaker than XMP0, and its gate couples shift0_n up
XMK0 shift0_n shift0 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; holds the low side while DVDD is absent
XML0 shift0 shift0_n VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMK0

* shifter for TRIM1
XMI1 trim1_n TRIM1 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as XMI0
XMJ1 trim1_n TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XMJ0
XMN1 shift1_n TRIM1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; as XMN0
XMM1 shift1 trim1_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; as XMN0
XMP1 shift1_n shift1 VIN VIN sg13_hv_pmos w=0.3u l=3u ng=1 ; as XMP0
XMQ1 shift1 shift1_n VIN VIN sg13_hv_pmos w=0.3u l=6u ng=1 ; as XMQ0
XMK1 shift1_n shift1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMK0
XML1 shift1 shift1_n VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMK0

* shifter for TRIM2
XMI2 trim2_n TRIM2 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as XMI0
XMJ2 trim2_n TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XMJ0
XMN2 shift2_n TRIM2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; as XMN0
XMM2 shift2 trim2_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; as XMN0
XMP2 shift2_n shift2 VIN VIN sg13_hv_pmos w=0.3u l=3u ng=1 ; as XMP0
XMQ2 shift2 shift2_n VIN VIN sg13_hv_pmos w=0.3u l=6u ng=1 ; as XMQ0
XMK2 shift2_n shift2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMK0
XML2 shift2 shift2_n VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMK0

* shifter for TRIM3
XMI3 trim3_n TRIM3 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as XMI0
XMJ3 trim3_n TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XMJ0
XMN3 shift3_n TRIM3 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; as XMN0
XMM3 shift3 trim3_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; as XMN0
XMP3 shift3_n shift3 VIN VIN sg13_hv_pmos w=0.3u l=3u ng=1 ; as XMP0
XMQ3 shift3 shift3_n VIN VIN sg13_hv_pmos w=0.3u l=6u ng=1 ; as XMQ0
XMK3 shift3_n shift3 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMK0
XML3 shift3 shift3_n VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMK0

* shifter for TRIM4
XMI4 trim4_n TRIM4 DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as XMI0
XMJ4 trim4_n TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XMJ0
XMN4 shift4_n TRIM4 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; as XMN0
XMM4 shift4 trim4_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; as XMN0
XMP4 shift4_n shift4 VIN VIN sg13_hv_pmos w=0.3u l=6u ng=1 ; mirror of TRIM0, so this latch wakes at 1
XMQ4 shift4 shift4_n VIN VIN sg13_hv_pmos w=0.3u l=3u ng=1 ; as XMP0
XMK4 shift4_n shift4 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMK0
XML4 shift4 shift4_n VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMK0

* capacitive divider
XCF feedback VOUT cap_cmim w=20u l=20u ; 600 fF, well above the tap side parasitics
XCB feedback VSS cap_cmim w=14u l=14u ; with the node parasitics, about the ratio of the string

* wire loads
C1 feedback VSS 20f ; wire load estimate
C2 upper13 VSS 20f ; wire load estimate
C3 lower13 VSS 20f ; wire load estimate
C4 tap0 VSS 10f ; wire load estimate
C5 tap16 VSS 10f ; wire load estimate
C6 tap31 VSS 10f ; wire load estimate
C7 bank0 VSS 10f ; wire load estimate
C8 bank1 VSS 10f ; wire load estimate
C9 bank2 VSS 10f ; wire load estimate
C10 bank3 VSS 10f ; wire load estimate
.ends lovar_divider
