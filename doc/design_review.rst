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
       (pass bench); comparator decision about 42 ns; the large path has a 30 kOhm gate resistor
       (DR6) so its release is slower than the 50 V/us of the plan
     - loadstep (t_handover_ns, dev_max_mv) at every corner; pass.i_small_max_ma at ss_cold
     - MP1's ceiling met; release slew 2 V/us at tt, below the plan's 50 V/us, kept in
       signoff/pending; corners open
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
     - stability and ringing benches; the under-compensated fault is not planted yet
     - bench built; fault pending
   * - DR6
     - Level shifter inside the Cb loop: right-half-plane pair in the large state
     - serious
     - Found in simulation: the direct drive oscillated at 20 mA. A 30 kOhm rppd between the shifter
       node and MP2's gates puts the large path's pole near 1 MHz (doc/notes on the large-state
       oscillation); the choice is recorded there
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
