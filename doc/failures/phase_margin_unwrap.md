# Phase margin of -286 degrees at ss, 1.7 V, -40 C, passives low

The stability bench gave pm_deg = -286.2 at the crossing with slow transistors and low passives, where the loop crossed unity at 218 MHz. The bench took the margin as 180 degrees plus the continuous phase (cph) of T. Near the resonance, at 396 kHz, |T| dips to 0.016 and its phase turns by nearly 180 degrees between two points of the 40-a-decade sweep; the continuous phase followed it downwards at this crossing and upwards at the three corners, so it carried an extra -360 degrees to the crossover. A sweep of 40 Hz steps from 300 to 460 kHz shows the phase passing -180 degrees at |T| = 0.02, well inside the unit circle, so the loop encircles nothing and the margin is the wrapped one, 75.1 degrees.

Both margins are now the angle of -T at the crossover, 180/pi*ph(-T), which lies in (-180, 180] whatever the path. The three corners give the same figures as before (74.2, 77.7, 69.9 and 71.7, 79.0, 63.9 degrees).

The op-amp-alone bench (signoff/opamp.toml) kept 180 degrees plus the continuous phase until its copy of the network got the design's bypass resistor (Rb 259.2 um in place of 311 um). In the CI run that followed, its tt margin read -290.3 degrees, the wrapped 69.7 degrees less 360. It now takes the angle of -T too, and gives 69.67, 63.12 and 69.66 degrees at tt, ss_cold and ff_hot (`signoff sim signoff/opamp.toml stability --corner C`).
