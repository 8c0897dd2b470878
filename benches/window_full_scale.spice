window_full_scale: prediction window near full scale, gated signal conversion
* ---------------------------------------------------------------------------
* window_full_scale.spice   prediction window near full scale
* ---------------------------------------------------------------------------
* Photo charge for a column step near full scale: 952 LSB at ff_hot, 986 at
* tt and 994 at ss_cold without mismatch (make signoff on commit a7d96aa).
* There the gates have fallen furthest with the column line, the pair's
* source-drain voltage is least, and the window is widest. The main tail
* is then gated for about 19 us on its sampled charge before the replica
* flips.
.param charge = 2.6f

.include benches/window_body.spice
.end
