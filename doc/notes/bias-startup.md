# bias: start-up device left on

The start-up path is a weak pull-up (0.15/40 um) on node st, an NMOS (gate nb) that pulls st low once the core runs, and a kick device from st into the PMOS diode. With the pull-down first drawn at 1/0.5 um, st stayed at 0.7 V at typ and 0.5 V at ss and -40 C, because nb sits near 0.27 V in weak inversion. The kick device then stayed on and added current, so IREF read 8.1 uA at the fast corner instead of 6.5 uA.

We widened the pull-down to 10/1 um (the same density as the core diode) and lengthened the pull-up to 40 um. st now settles below 5 mV at every corner and crossing, and the reference starts from a 1 us supply ramp at typ, slow, fast, ss cold and ff hot at 1.14 V.

| corner | IREF |
|---|---|
| typ | 5.28 uA |
| slow | 4.50 uA |
| fast | 6.47 uA |
| ss, 1.14 V, -40 C | 4.27 uA |
| ff, 1.14 V, 125 C | 6.59 uA |
