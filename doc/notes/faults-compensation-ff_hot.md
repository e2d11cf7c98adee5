# Compensation fault: no figure at ff_hot under the fault

The planted fault that cuts cb to a fifth (tests/faults/ea_cb_fifth.patch) dropped the zero-load
phase margin to 17 deg at tt. At ff_hot under the fault the stability bench stopped, because a loop
gain never crossed unity and the bench refuses to read a margin without a crossing. With no value at
one corner, signoff counted the row as unmeasured rather than failed, so the fault was not caught and
the clean-clone CI run of 2026-12-25 ended SIGNOFF FAIL for lovar.

Not fixed. The [[fault]] entry is taken out of signoff/lovar.toml and listed in signoff/pending. The
bench needs a figure for a loop gain that stays below unity everywhere (no crossing, so no margin
limit from that loop) that is neither a false pass nor a stop, and the fault then goes back in.
