# Servo output sink at slow_hot

Failure: at slow_hot with the LO running, vbld fell to 0.165 V and the servo amplifier's output sink (4 um at L = 1 um) sat 12 mV into triode (first cut, conversion bench transient, schematic). The loop's gain falls there, and a supply ramp could leave the drop off its reference.

Fix: the sink and its diode were widened to 16 um (four fingers of 4 um), so VDSAT is 0.13 V at typ and 0.15 V at slow_hot. With the M1 current of the new gate bias (see the note on supply current over mismatch), vbld settles at 0.336 V at slow_hot after a ramp with the LO at rest and at 0.314 V with it running, and the sink keeps 183 and 161 mV of VDS less VDSAT (powerup bench, extracted core, `signoff run signoff/thetamix.toml`). The drop error there is 0.70 and 0.17%. Over 30 mismatch samples at slow_hot with the LO running it is at most 4.22%, with vbld from 0.29 to 0.34 V (mismatch records note, schematic).

The bleed pair was not widened. vbld already stays above 0.25 V at slow_hot with the LO running, and 25 % more bleed drain would add its junction capacitance to the t nodes, which costs about 0.18 dB for each 10 fF (design review, finding 17). The powerup bench prints vbld and the sink's VDS less VDSAT at every corner with the LO at rest and running.
