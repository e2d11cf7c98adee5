Design review
=============

The plan of LOVAR was reviewed before any circuit existed by reviewers who had only the
specification and the plan, working by hand and from the kit's models. The table keeps each finding,
the fix that the first cut carries, the bench or run that covers it, and where it stands after the
first cut on transistors. Figures are from the schematic at tt unless a corner is named, from the runs
listed in the README. A corner that has not been run is said to be open.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 15 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR1
     - 0 to 20 mA in 1 us from the small state at ss_cold: MP2 conducts too late and MP1 alone
       cannot carry the ramp, so the 100 pF collapses
     - serious
     - MP1 is 320 um so that it carries 29 mA at tt and 8.3 mA at ss_cold with its gate at 0.3 V
       (pass bench); comparator decision about 42 ns; the large path has a 60 kOhm gate resistor
       (DR6, DR41) so its release is slower than the 50 V/us of the plan
     - loadstep (t_handover_ns, dev_max_mv) at every corner; pass.i_small_max_ma at ss_cold
     - MP1's ceiling met; release slew of gate_large 3.0, 3.5 and 2.0 V/us at tt, ss_cold and
       ff_hot (pass bench, CI run of ec1b9b1); the plan dropped its 50 V/us budget, and the step
       row at every corner judges the release
   * - DR2
     - Switch-in is a step in pass current at ss_cold, 0.9 mA
     - serious
     - The shifter compares a 1/320 replica of MP1 with a fixed offset, so MP2 takes current only
       above about 2 mA of MP1 current and follows it continuously; thresholds come from
       reference_soft across rppd, not from the reference current
     - handover bench (transitions, dev_ramp_mv) at every corner
     - met at tt on the 0.3 to 3 mA ramp; the plan's DC sweeps do not run (see DR5 row)
   * - DR3
     - The tail boost starves the folded cascode above about 2 mA
     - serious
     - The boost enters the EA's master diode, which feeds the tail, both folding sinks, the cascode
       biases and the mirror together. The full boost of the plan (about 22 uA at 20 mA) starved the
       output branch to 2% of its idle current at tt, so the boost mirror was lengthened to give
       about 2 uA at 20 mA (doc/notes on the turn-off overshoot)
     - loadstep.branch_ratio: the branch current at the end of every settled load, over its no-load value
     - met at tt (the branch current at 20 mA is three times its idle value); corners in the
       sign-off run
   * - DR4
     - Cb loop pole pair underdamped at load
     - serious
     - Found in simulation: with cb at 4.5 pF the inner loop rang at 13 MHz with a damping of 0.07
       at the switch-in load, which the boost cannot reach because it scales with load. cb is now
       1 pF and each folded branch carries two units of a halved tail (doc/notes on cb loop damping)
     - stability (inner loop), ringing damping rows
     - the damping study reads above 0.6 at 0, 1.25 and 20 mA at tt; the sign-off run's figures are
       in the README and the misses in signoff/pending
   * - DR5
     - A stability bench broken at feedback alone is blind to the inner loop
     - serious
     - Two probes, at feedback and in series with cb, each PM the smallest over every unity crossing
       of both loops. Because the whole regulator has no DC operating point in ngspice, the loop
       gains are taken from pulse injections in a settled transient instead of an AC run
     - stability and ringing benches; the fault tests/faults/ea_cb_fifth.patch (cb cut to a
       fifth) against pm_no_load
     - bench built; the fault turns the zero-load margin at tt to about 14 deg, while at ff_hot its
       inner loop gain stays below unity and sets no margin of its own (stability bench,
       benches/lib/margin.tcl)
   * - DR6
     - Level shifter inside the Cb loop: right-half-plane pair in the large state
     - serious
     - Found in simulation: the direct drive oscillated at 20 mA. A 60 kOhm rppd between the shifter
       node and MP2's gates puts the large path's pole near 0.5 MHz (doc/notes on the large-state
       oscillation, and on the gate resistor's ringing for the move from 30 kOhm, DR41)
     - stability in the large state at switch-out and 20 mA, loadstep 1 to 20 mA
     - stable at tt; corners open
   * - DR7
     - MP2's off current at 105 C against the minimum load
     - serious if confirmed
     - Measured first: 0.10 uA at ff_hot, 3.3 V, against 2.3 to 2.7 uA of divider current, so no
       leakage-tracking bleed is added
     - pass.ioff_ua at every corner
     - met at the three corners in the block's own bench
   * - DR8
     - The zero-load loop cannot meet a 1 to 3 MHz crossover
     - moderate
     - Crossover budget 0.4 to 1.2 MHz, cb 1 pF (4.5 pF in the first cut, see DR4), cap_cmim
       feedforward of 600 fF across the upper string and 290 fF at feedback
     - stability pm_noload at every corner
     - see the stability row
   * - DR9
     - Sense ratio not drawable; unequal ratios flip the state back
     - moderate
     - One ratio of 1/200 for both sense devices, cascoded to VOUT's level; hysteresis 3:2 from one
       mirror. The narrow sense finger of MP1 reads about twice its width ratio at tt, so the mirror
       to the comparator was halved after the whole-regulator run
     - handover ratio at every corner and over mismatch
     - ratio met at tt; mismatch and corners open
   * - DR10
     - Tap switches weak at VIN 1.5 V
     - moderate
     - A 4 by 8 tree, two hv switches in series; 161 kOhm at ss_cold and 1.5 V from the divider's own
       deck
     - benches/study/divider.sp at ss_cold with VIN 1.5 V
     - met in the block study
   * - DR11
     - An ideal load sink drives VOUT far below ground before enable
     - serious (bench)
     - Every bench loads VOUT with a kit NMOS mirror of 1 to 10 fed by the bench current
     - startup.vout_min_v at every corner
     - met at tt (-0.3 mV)
   * - DR12
     - A VIN ramp bypasses the soft start
     - moderate
     - The soft-start switch is open without VIN and the RC stays discharged until enable, bias good
       and the lockout assert
     - startup from a VIN ramp at every corner
     - no overshoot at tt; the 1, 10 and 100 us crossing runs are open
   * - DR13
     - Enable undefined while DVDD is absent
     - moderate
     - Pull-down of the EN shifter through two series hv NMOS gated by EN and DVDD, against a weak
       keeper
     - bias bench with DVDD absent and late
     - met at the three corners in the bias bench

Findings met during the first cut
---------------------------------

The whole-regulator runs raised six faults that the review had not predicted. Each has a design note
under doc/notes with its cause and fix: the start-up glitch through cb (lovar_ea), the comparator's
state at enable (lovar_pass), the sense spike at enable (lovar_dynamic_bias) and the missing DC
operating point of the whole regulator (benches), the overshoot when 20 mA is released
(lovar_pass) and the ringing of the cb loop (lovar_ea). The missing operating point was not reviewed by a fresh reviewer,
because it changes how the benches run and not the architecture. The gate resistor of DR6, the
pull-up of MP2 and the smaller cb change the loop's dynamics within the plan's blocks. No fresh
reviewer has read them yet, and they are listed for the review of the next change of architecture.

Review of the first cut
-----------------------

The first cut on transistors was reviewed from its netlists, benches and sign-off run. Figures in the
status column are from the schematic at tt (signoff sim runs named in the design notes) unless a
corner is named; the sign-off run of every corner is summarised in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 15 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR14
     - ss_cold, 1.0 to 1.45 mA: the sense cascode's reference sits above VOUT, the sensed current is
       0.5 pA and MP2 is never released
     - serious
     - The cascode reference is fed from a fixed 0.25 uA of lovar_bias (bias_sense); the sense
       devices moved into lovar_pass, one drain for MP1's and one for MP2's
     - loadstep.sense_ratio_1ma and sense_ratio_20ma at every corner; the handover rows
     - MP2 released at ss_cold; sensed current 1.12 and 1.02 times the design ratio at 1 and 20 mA (tt)
   * - DR15
     - tt, zero load: 18 deg and damping 0.18, because the cascode current is fixed while MP1's gm
       grows a hundred times
     - serious
     - Tail cut to 0.5 uA, cb 2 pF, one times MP1's sensed current into the master diode through a
       16 kHz filter and a limiter near 10 uA; three recorded attempts in the design note on
       load-tracking compensation
     - stability and ringing rows at every corner
     - zero load met at tt and ff_hot (67 and 84 deg extracted); 26, 27 and 24 deg at the handover
       loads and 20 mA at tt after the boost was limited near 3 uA, listed after three attempts
   * - DR16
     - The margins came from pulse injections with no known-answer case
     - serious
     - The whole regulator's operating point now solves from nodesets of a settled transient; the
       bench injects a voltage and a current at each probe in AC and combines them; a two-loop
       network of known margins runs through the same code
     - tests/margin.test in make test (known margins within 1 deg and unity within 3%, a doubled
       frequency, a flipped sign, a voltage run alone, both orders of three crossings, missing,
       garbled and truncated tables)
     - 15 of 15 cases pass; an outer loop gain with no unity crossing and an operating point out
       of regulation under every solver setting stop the bench, and an inner loop gain below unity
       over the whole band sets no margin and prints its peak instead
   * - DR17
     - A 20 to 0 mA release leaves VOUT high for microseconds
     - moderate
     - Release path in lovar_ea: the mirror's current that MP1 no longer takes spills through a
       catch device into a 1:20 NMOS discharge of VOUT, with a reference of its own
     - loadstep prints each release edge's overshoot; rows release_peak and release_recovery
     - peak 1.33, 1.31 and 1.36 V met; recovery 2.7 and 2.9 us against 2 us, above 2 us at ff_hot with the load sink
       leaking at 105 C (head, extracted),
       listed after recorded attempts (best 1.93, 2.24 and 2.57 us, undone for a mismatch sample)
   * - DR18
     - The trim bench stops on one sample and prints the untrimmed VOUT twice
     - moderate
     - Gear integration and one value a name in the in-deck search, which the tester procedure will
       replace
     - vout_trimmed over 30 samples, the untrimmed spread row
     - each figure printed once; the tester procedure (tester/lovar_trim.tcl) replaced the in-deck
       search and trims every one of the 30 samples
   * - DR19
     - ss_cold, VIN 1.5 V: 20 mA at 0.3 V of dropout needs both gates near 0.35 V
     - moderate
     - The dropout bench prints gate_small_v and gate_large_v where VOUT has fallen 1%
     - dropout at ss_cold
     - met: 236 mV at ss_cold (CI run of commit 8c2aae9, extracted) once a PMOS from VOUT gated by
       gate_small (XMA) adds to the replica's excess with MP1 in triode; the lockout now sets the
       figure
   * - DR20
     - t_handover_ns stopped at the comparator's edge, not at MP2 carrying current
     - moderate
     - The load-step bench reads MP2's current from a copy of MP2 on its terminal voltages and ends
       the figure where it reaches a tenth of the load; the comparator's edge is printed beside it
     - loadstep.t_handover_ns against 100 ns at every corner
     - 206, 230 and 191 ns at the three corners (head, extracted), listed after three recorded
       attempts (best 55, 53 and 61 ns, undone); MP1's ceiling row was not raised

Review of the changed loop
--------------------------

One fresh reviewer, given only the specification, the plan and the changed netlists of attempt 1,
worked the changed loop with runs of its own. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 15 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR21
     - tt, steady 100 uA or a 20 to 25 uA step: the boost lifts the folding sinks before the PMOS
       mirror follows, a positive loop through MP1's gate that oscillates; neither stability probe
       sees it
     - serious
     - 2 MOhm and 5 pF before the boost mirror, so the boost follows only the settled load; the
       limiter was later cut to about 3 uA because a larger boost lifted the fold nodes
     - loadstep at every corner (0 to 1 mA edges pass through the light loads)
     - no oscillation in the load-step bench at the three corners (126 to 165 mV); no steady-load
       sweep bench yet
   * - DR22
     - tt, 20 uA: the cb loop's upper crossing has 35.5 deg and the output impedance peaks at
       2.8 MHz, because the boost is small against the master's base below 100 uA
     - moderate
     - Not fixed; a larger boost ratio behind the filter is the next attempt
     - the 0 to 1 mA edges of the load-step bench
     - open, listed
   * - DR23
     - Computed: MP1's sense finger reads 1.1 to 1.25 times its width ratio, not twice, so the
       comparator's switch-in could sit near 2 mA
     - moderate
     - None needed at tt: the measured switch-in is 1.40 mA and switch-out 0.83 mA
     - handover rows, loadstep.sense_ratio_1ma
     - switch-in 1.42, 1.51 and 1.42 mA and ratio 1.70 to 1.83 at the three corners
   * - DR24
     - tt, zero load: Iq 19.8 uA against 20 uA
     - minor
     - The master's base current cut to 0.75 uA
     - iq row
     - 17.3 uA at tt

Review of the slew assist
-------------------------

The slew assist on gate_small, the fix of DR35, was first placed in lovar_dynamic_bias with a new
port, so one fresh reviewer got only the specification, the plan, a description of the change and the
netlists, and worked the prototype with runs of its own at tt, ss_cold, ff_hot, ss at 3.3 V and
-40 C, and ff at 1.8 V and 105 C. The prototype fed the kick node's diode from VOUT. Its findings are
DR36 to DR40, and the fix of DR40 made the assist a cell of its own, lovar_slew_assist.
It did not run the stability bench, the other load edges or the assist's own mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 15 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR35
     - ss_cold, 0 to 20 mA from a settled no load: MP2, released at 4.7 mA, is driven near 21 mA and
       VOUT reaches 1.58 V
     - serious
     - Slew assist on gate_small
     - loadstep, settled edges
     - met, README step row
   * - DR36
     - ff_hot and tt, no load: the kick diode's current from VOUT outgrows the dead band from the
       master, so 466 nA and 138 nA reach gate_small and VOUT settles at 1.107 and 1.167 V
     - serious
     - The diode is fed from a quarter of the master unit and the dead band is one unit, a ratio of
       four at every corner
     - startup, iq, accuracy and psrr at every corner
     - VOUT after enable 1.2001, 1.1993 and 1.2009 V, as before the assist (CI run of ec1b9b1,
       extracted)
   * - DR37
     - With a true dead band the 0 to 20 mA edge from no load keeps only 9 to 12 mV to the 200 mV
       limit at ss_cold and at ss, 3.3 V, -40 C (reviewer's decks)
     - moderate
     - Not changed further; a stronger kick gave 11 mV more at ss_cold in a scratch deck
     - loadstep at every corner; the corner crossings
     - 157.7, 136.1 and 171.0 mV at tt, ss_cold and ff_hot, edges of an ideal sink, with MP2's gate
       resistor at 60 kOhm (CI run of ec1b9b1, extracted); 132 to 191 mV at the crossings (schematic)
   * - DR38
     - ss_cold, 100 ns edges: peaks of 1.382 V on 0 to 20 mA and 1.640 V on 20 to 0 mA against the
       plan's 1.32 V, because the assist gives 12 to 17 uA, not the plan's 0.28 mA, and MP2 turns off
       slowly
     - moderate
     - None in this change: the bounded MP2 drive and the 100 ns edge row are separate work
     - no bench yet
     - open, listed in signoff/pending
   * - DR39
     - Quiescent current +1.2 uA at tt with the prototype
     - minor
     - The branch from VOUT was removed with DR36
     - iq row
     - 17.6 uA at tt against 17.1 uA before (CI run of ec1b9b1)
   * - DR40
     - The assist's devices sit in xdynamic, which is instantiated before xpass and xdivider, so the
       fixed-seed mismatch draws of those two cells change
     - minor
     - The assist is its own cell, lovar_slew_assist, instantiated last in lovar.spice, so the other
       cells keep their draws; inside lovar_dynamic_bias the new draws put accuracy sample 4 at
       1.18146 V against 1.182 V
     - trim (30 samples), accuracy and handover mismatch rows
     - lowest accuracy sample 1.1863 V, trimmed 1.1977 to 1.2021 V, ratio 1.54 to 1.69 (CI run of
       ec1b9b1, whose second gate resistor moved the draws again)
   * - DR41
     - ss, 3.3 V, -40 C, ideal 20 mA sink: VOUT rang near 10 MHz after a step from no load
     - serious
     - XRF 60 kOhm, large path pole near 0.5 MHz
     - loadstep, ideal sink, every corner and at 3.3 V
     - met; doc/notes on the gate resistor's ringing
