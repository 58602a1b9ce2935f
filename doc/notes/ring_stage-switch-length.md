# ring_stage: switch length at the slow corner

We first drew the ring switches at twice the minimum length (0.26 um), as the tool notes suggest for flicker noise. With an ideal bias current into the starve diodes, a five-stage ring of those stages reached only 590 MHz at the slow corner (ss, 1.14 V, 125 C) even at 320 uA a stage, and 650 MHz with starve devices twice as wide. The switch resistance, not the starve current, set the delay there, so the upper bands could not have reached 600 MHz with any spare.

We moved the switches to 0.13 um (PMOS 6 um, NMOS 3 um) and kept the starve devices at 0.5 um. The same ring then ran at 690 MHz at 120 uA and 810 MHz at 160 uA at the slow corner, and the frequency stayed close to linear in current up to about 80 uA. The starve devices, which set the current, keep their long channel.
