window_full_scale: prediction window near full scale, gated signal conversion
* ---------------------------------------------------------------------------
* window_full_scale.spice   prediction window at a 900 LSB column step
* ---------------------------------------------------------------------------
* Photo charge for a column step near 450 mV (900 LSB). The main tail is
* then gated for about 18 us on its sampled charge before the replica flips.
.param charge = 2.31f

.include benches/window_body.spice
.end
