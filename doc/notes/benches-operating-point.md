# Benches: the whole regulator has no DC operating point in ngspice

Every attempt at a DC operating point of the whole regulator failed at tt: Newton iterations ended in
NaN even from nodesets taken from a settled transient, gmin and source stepping failed, and the
transient operating point either stopped with a time step too small or ran for more than ten minutes.
The blocks alone solve (lovar_bias after gmin stepping), and so does the regulator with ideal bias
currents in place of lovar_bias.

The benches therefore start every run with a transient from power-up (uic) and read DC figures at the
end of settled windows: the trim search steps the code in time, the accuracy sweep steps supply and
load in time, dropout ramps VIN down slowly, and PSRR correlates VOUT with a 10 kHz ripple on VIN.
The loop gains come from pulse injections in a transient (see the stability bench). The supplies ramp
in 1 us and the VREF and EN pins carry 1 pF of pad, because an instantly applied supply and a bare
10 kOhm pin node stopped the trapezoidal integration at its first points. Gear integration stopped at
the VREF node on the enable edge, so the transient benches use the trapezoidal method.
