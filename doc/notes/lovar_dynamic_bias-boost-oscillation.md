# lovar_dynamic_bias: a fast boost oscillates through MP1's gate

The first attempt at the load-tracking compensation fed 1.5 times MP1's sensed current straight into
the EA's master diode. At tt, VIN 2.5 V, the load-step bench then oscillated after the 0 to 1 mA edge,
with VOUT swinging between 1.0 and 1.7 V at about 170 kHz, and the review of the changed loop found
the same limit cycle from about 20 uA of steady load upward.

Cause: the boost raises the folding sinks through vbn faster than the self-biased PMOS mirror
follows. gate_small is pulled down for that moment, MP1's current rises, and the sensed current
raises the boost again, a positive loop that sits inside both probes of the stability bench, so
neither loop gain shows it. Holding the boost at its DC value with an ideal source removed the
oscillation in the review's own runs.

Fix: the boost mirror's gate is fed through 2 MOhm of rhigh with 5 pF of cap_cmim (a corner near
16 kHz), so the boost follows only the settled load. The boost ratio is one times MP1's sensed
current, with a series limiter near 10 uA. With the filter the 0 to 1 mA edge settles (tt, load-step
bench, 57 mV).
