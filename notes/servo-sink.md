# Servo output sink at slow_hot

Failure: at slow_hot with the LO running, vbld fell to 0.165 V and the servo amplifier's output sink (4 um at L = 1 um) sat 12 mV into triode (first cut, conversion bench transient, schematic). The loop's gain falls there, and a supply ramp could leave the drop off its reference.

Fix: the sink and its diode were widened to 16 um (four fingers of 4 um), so VDSAT is 0.13 V at typ and 0.15 V at slow_hot. With the M1 current of the new gate bias (see the note on supply current over mismatch), vbld sits at 0.33 V at slow_hot at rest and 0.32 V with the LO running, so the sink keeps about 0.18 V of VDS less VDSAT (operating point and a 12 ns LO run, schematic, scratch deck).

The bleed pair was not widened. vbld already stays above 0.25 V at slow_hot with the LO running, and 25 % more bleed drain would add its junction capacitance to the t nodes, which costs about 0.18 dB for each 10 fF (design review, finding 17). The powerup bench prints vbld and the sink's VDS less VDSAT at every corner with the LO at rest and running.
