# Trim bench: readings taken before VOUT settled

The tester procedure reads VOUT once per code, each from a start-up of its own. Read at 37 to 40 us,
VOUT was still falling by about 1 mV over 7 us, because the soft start leaves an overshoot of a few
millivolts that decays with a time constant near 10 us. A reading that moves by a millivolt cannot
judge a 4 mV window. The reading now ends at 70 us, and the bench refuses a reading whose mean over
60 to 63 us differs by more than 1 mV from the one over 67 to 70 us. At tt the middle code read
1.19992 V (run build/runs/trim_tt).
