# ISF fit of the kicked ring

The first fit of the charge-kick run gave a misfit of about 0.5 ps rms on the ring's crossing times and ISF samples that swung by about 1000 s/C between neighbouring phases away from the edges, where the ISF is near zero. The test ring, built from ideal trapezoids, first failed as well.

- The test ring failed on crossings that fell just before a kick. Such a crossing is not moved by the kick, but the test ring moved every crossing after the kick's centre. The fit now leaves out crossings from 0.05 of a period before a kick to 0.9 of a period after it, because the kick's current begins half its width before its centre and the ring needs most of a cycle to restore its waveform.
- A kick placed exactly on the kicked node's rising crossing has a phase of 0 or 1 depending on rounding. The test kicks are offset from the crossings.
- On the transistors the floor comes from ngspice's own step (25 ps at most, with crossings interpolated linearly), which scatters unkicked periods by about 0.5 ps. We raised the kick from 2 fC to 3 fC, which keeps the largest shift near 25 ps, a fraction of the 100 ps edge. A fit of six harmonics through the samples moves the white jitter per cycle by about 1% and the flicker part by less, so the samples are used as they are.
