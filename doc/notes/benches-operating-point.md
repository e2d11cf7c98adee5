# Benches: the whole regulator's DC operating point

The first attempts at a DC operating point of the whole regulator failed at tt: Newton iterations ended
in NaN even from nodesets, gmin and source stepping failed, and the transient operating point either
stopped with a time step too small or ran for more than ten minutes. The blocks alone solve.

The recorded attempt that stands takes the node voltages at the end of a settled transient (100 us
from power-up, enabled, at the load of interest) and gives every plain node of the regulator to the
operating point as a .nodeset, leaving out the models' own inner nodes. With those nodesets the
operating point converges at tt (VOUT 1.2011 V at zero load in the first run, and at every load of
the stability bench since), and the handover comparator keeps the state that the transient gave it,
so a load inside the hysteresis band is linearised in the intended pass state.

The stability bench (benches/stability.tcl) uses this method: one transient settles four probed
copies of the regulator (zero load, just below switch-in, just above switch-out, 20 mA), the
nodesets come from its last point, and four AC runs inject a voltage and a current at each of the
two probes. The pulse-injection measurement of the first cut is gone. The other benches still start
from power-up with uic and read DC figures from settled windows.

The settling transient first ran for more than ten minutes, because it saved only its last 0.1 us
(tstart 99.9 us) and ngspice then caps the time step at a fiftieth of the saved span, 2 ns. The
bench now gives the maximum step (50 ns) explicitly, and the whole bench takes about four minutes a
corner.
