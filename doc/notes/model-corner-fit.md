# High-pass corner fit

The first corner fit of the simulated jitter sequence reported that there was no corner below the Nyquist rate. The plateau was fitted as a + b f^2 with f in hertz, so the two columns of the least-squares problem differed by 14 orders of magnitude and the plateau came out near zero. The fit now takes f in units of the reference rate and the density scaled by its mean.

With the loops and the gated calibration cycle in the sequence, the corner lies about 5% below the closed form (18.9 against 19.9 MHz at N = 12). Without the gated cycle the two agree within 0.7% over three seeds. One cycle in 64 runs with no injection and carries twice the accumulated ring noise, which adds low-frequency power and lowers the corner. We keep the gated cycle in the figure, because the loop runs with it.
