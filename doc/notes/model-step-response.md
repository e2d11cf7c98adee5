# Model: step response against the transistors

Several first versions of the real-number model failed before it agreed with the transistors at tt
and ss_cold.

- A fixed 0.05 ns integration step made one model run take 7 minutes. The step is now variable,
  at most 1 ns and shortened to a fifth of the cb loop's and the fold node's time constants, and a run
  takes about 25 s.
- Without the fold node of the folded cascode the model's gate pulled down too fast, and its step
  deviation was 33% below the transistors' at tt. The fold node's excursion now sets the output
  cascode's current exponentially.
- With a finer step the model broke into oscillation at 20 mA. VOUT couples into MP2's gate through
  the level shifter (k_L, 0.064 to 0.072 from the extraction), and with that coupling the result no
  longer changes with the step size.
- The error figure first used integer division. tests/model.test caught it.
- Some extraction points fell outside the ranges they were read from (leakage at -40 C, and the
  no-load point below the grid at ff_hot, which had given the amplifier a balance voltage of 3.5 V).
  The extraction now stops when a parameter leaves its plausible range.

Still open: at ff_hot the transistors' largest deviation comes after the 20 to 0 mA release, where
gate_small stops about 0.37 V below VIN with MP1 still conducting, and the catch path of lovar_ea
brings VOUT back. The model has neither the gate's ceiling nor the catch path, so it turns back early
and its step deviation is 46% below the transistors' there.
