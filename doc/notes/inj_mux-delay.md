# inj_mux: delay against a ring stage

The first mux had the same starve and switch sizes as ring_stage, with the enable devices added in series. In a free-running ring at typ its delay was 256 ps (output rising) and 293 ps (output falling) against about 150 ps for a ring stage at 120 uA. The output node carries the drains of both enable pairs, and the three-high stack loses headroom.

We widened the starve pair of the RING path to 36 um and 18 um, kept the input switches at ring_stage size so that CLK_OUT sees the same input load, and sized the enables at 8 um and 4 um. The REFG path keeps ring_stage starve sizes and half-width switches, because its delay only offsets the injected edge and its drains load OUT. The mux delay is now within about 15% of a loaded ring stage at every corner (146 and 149 ps against 115 to 145 ps at typ, 120 uA).

The enable devices sit next to OUT. With the input switch next to OUT instead, an idle input that toggles would share the charge of the floating stack node with OUT.
