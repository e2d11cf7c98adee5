# Accuracy bench: the in-deck trim search read a stopped transient

The accuracy bench trimmed each part inside its deck, stepping the code from 0 to 31 in one
transient and keeping the code nearest 1.200 V. At tt sample 5 that transient stopped at about 48 us,
after codes 0 and 1, and every later reading came back as 0 V without an error, so the search kept
code 1 and the sweep ran at 1.127 to 1.140 V (work-tree signoff run of 2026-12-25 03:11, stopped
before its end). A 16-code jump at the first step and 4 us a code also left the readings little time.

Fix: the bench is now a command (benches/accuracy.tcl). The tester procedure trims the part from
start-ups at single codes, as the trim bench does, and the sweep deck runs at the code it finds. The
bench stops unless all 27 readings of the sweep come from finished transients.
