window: replica flip ahead of the main flip, gated signal conversion
* ---------------------------------------------------------------------------
* window.spice   prediction window of one column, in clocks
* ---------------------------------------------------------------------------
* Photo charge for a column step near 80 mV
.param charge = 0.44f

.include benches/window_body.spice
.end
