# benches: control-language faults in the stability and ringing decks

The first runs of the stability deck read phase margins near -115 deg at every load. Three faults
in the deck caused it. In `let`, ngspice reads `>` and `<` as redirection, so the state flags and
the analysis windows were empty. The decks now use `gt`, `lt`, `ge` and `and`. A 20 ns probe pulse
has a spectral null near 40 MHz, inside the analysed band, so the pulses are now 6 ns long. The
margin at a crossing where the gain rises came out wrapped to a negative value, so the margin is now
180 deg less the magnitude of the wrapped phase, and a gain margin is taken at every crossing of
an odd multiple of 180 deg.

The ringing deck counted every change of slope as an extreme, so solver noise and the 100 ns edge
itself gave dampings of 0. Extremes now count only after the edge and once the output has come back
by 5% of the largest deviation. Peak-to-peak swings are compared because the centre of the ringing
drifts. ngspice has no sgn function, so the direction is set with an if.
