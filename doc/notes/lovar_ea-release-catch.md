# lovar_ea: the release path clamped the pass gate once the boost was high

After a load release VOUT returned only through the divider's current, about 4 us for the last
100 mV at tt. The release path added for it spills the PMOS mirror's output current, which has
nowhere to go once the EA holds gate_small at VIN, through XMCATCH into a 1:20 NMOS mirror that
discharges VOUT. With XMCATCH's gate at vcp it worked with a small boost (recovery 1.8 us at tt).

With the boost at one times MP1's sensed current, the 20 to 0 mA release drove VOUT to 2.22 V at tt.
vcp is one PMOS diode drop below VIN at the master current, so a high boost pulls vcp down, and the
catch then clamped gate_small low enough to keep MP1 conducting after the load had gone.

Fix: XMCATCH takes its gate from a reference of its own, a weak PMOS diode fed with a fixed 0.5 uA
from bias_ea, so the boost cannot move the catch threshold.
