# lovar_dynamic_bias: sense spike at enable

The first cut had a series NMOS, gated by enable_vin, between the sense cascode and the mirror diode.
While disabled the node above it charged toward VIN, and at enable that charge went into the diode as
a sense pulse large enough to trip the comparator. The switch is gone from the sense path, which
carries no current while disabled anyway because both pass gates are at VIN, and enable_vin now opens
only the boost output.
