# Bleed pair out of range at slow_hot

Failure: with M7 and M8 at 40 um and L = 0.2 um, the servo drove vbld down to 0.066 V at slow_hot (conversion bench, schematic), which put the servo amplifier's output transistor in triode. The loop was about to lose control of the switch current.

Cause: at 1.08 V and 85 C the pmos needed VSG of 1.0 V for 2.1 mA.

Fix: 64 um (16 fingers of 4 um) at the same length. vbld is now 0.18 V at slow_hot and slow_cold, 0.34 V at typ and 0.52 V at fast_cold with the LO running. The bleed noise is 14% of the RF-stage output noise at typ (noise bench), so a longer channel was not taken; it would need vbld below 0.15 V at slow_hot.

# Servo offset at slow_hot

Failure: after a supply ramp at slow_hot the load drop settled 6.2% above its reference (powerup bench, schematic), where the aim is 5%. The loop gain there was 26 dB, and vbld at 0.2 V sat far from the 0.45 V of the amplifier's mirror diodes.

Fix: the amplifier's mirrors went from L = 0.5 to 1 um. The error at slow_hot fell to 3.9%. The longer mirrors cost phase margin (68 degrees at fast_cold), so the vbld capacitor grew from 2.4 to 3.8 pF (50 um square): 74 degrees at fast_cold and 78 at typ (stability bench, schematic).
