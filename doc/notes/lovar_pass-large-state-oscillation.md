# lovar_pass: oscillation at 20 mA in the large state

With gate_large driven straight from the shifter's diode, the regulator oscillated between 0.8 V and
2.1 V at 20 mA (tt, loadstep from 1 to 20 mA). The large path adds a transconductance several times
that of MP1 behind a pole of 3 to 5 MHz at gate_large, which sits on top of the loop crossover. Cutting
the shifter's mirror from 16 to 4 units and removing the boost did not stop it, and neither did a
larger cb.

A 30 kOhm rppd now separates the shifter node (large_drive) from the gates of MP2, which puts the
large path's pole near 1 MHz. Swept at tt: 300 kOhm was stable but let VOUT reach 1.9 V on the 20 to
1 mA edge because MP2 turned off too slowly, 10 kOhm left a small ripple at 20 mA, and 3 kOhm
oscillated. With 30 kOhm the short step study read 46 mV on the 1 to 20 mA edge and 72 mV on the way
back. The pole of the large path is thus neither well below nor well above the crossover, which is
the compromise that DR6 warned about; the stability bench at every corner must show whether it holds.

XRF was later raised to 60 kOhm (pole near 0.5 MHz), because at 30 kOhm VOUT rang near 10 MHz after a
step from no load with an ideal sink; see the note on the gate resistor's ringing.
