# DCO tuning bench: probe currents and core frequencies

The tuning part of the dco bench works in two steps, so that it needs only eight transients of the whole core a corner.

- A DC table of the DAC and bias alone gives, for every band at twelve fine codes, the current of a probe device that copies the ring's PMOS starve device (32/0.5 um, gate on VBP, drain 0.3 V below VDD). Every other DAC output follows VBP, so the ring frequency is a function of this current alone.
- Six transients of the whole core with injection gated (every leaf in transistors, GATE high) measure the frequency at codes that span the current range: (0, 0), (6, 512), (12, 512), (18, 512), (24, 512) and (31, 1023). Each measures six periods after four, at 50 steps a period.

The measurement joins the two by a monotone cubic through log frequency against log current. It then applies the sequencer's band rule at every N, and takes the range, band spacing, fine span and the carry steps from the curve. After that the bench runs the whole core at the codes chosen for N = 6 and N = 12 and prints their frequency error.

A fine step is about 1e-4 of the frequency. A transient would need several hundred periods at a small step to resolve it, while the DC table resolves it directly, so the carry steps come from the currents and the curve's local slope. The curve's error between the anchors only scales a step by its slope. It does not move a step against its neighbours.

The fine step at the 600 MHz code is the mean step of the 128-code segment that holds the code, which leaves out the carries.

At the codes it chose, the whole core ran 0.10% to 0.32% above its target in the last runs (typ, slow and fast), so the curve is good to about 0.3%. The bench took 217 to 390 s a corner there, on a machine shared with other simulations.
