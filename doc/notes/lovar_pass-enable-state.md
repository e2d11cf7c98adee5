# lovar_pass: comparator started in the large state at every enable

While disabled the comparator node sat near 0.4 V, because the threshold mirror carries no current
then. At enable the decision read a sense current above threshold and large_on latched high before
the threshold current arrived, which released MP2 during the soft start. A PMOS now precharges the
comparator node to VIN while enable_vin is low, so every enable starts in the small state.

Note that a 1 mA load is close enough to switch-in (1.3 mA at tt) that the charging current of the
soft start can still carry the comparator over the threshold. The regulator then settles in the large
state, which the hysteresis allows at that load.
