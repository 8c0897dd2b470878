* ---------------------------------------------------------------------------
* pixel.spice   4T pixel and column line bench model
* ---------------------------------------------------------------------------
* charge is the photo charge in coulombs, collected from t_expose for
* d_expose, and again every period (a deck of several rows sets the row
* time). The photodiode must be emptied before the exposure by a tx
* pulse while rst is high, because the operating point leaves its level
* undefined. Decks must set .option gmin=1e-15 or lower, because the
* default gmin across every junction on fd droops it by about 0.8 mV/us.
.subckt pixel vdd vss col rst tx sel
+ charge=0 t_expose=0.5u d_expose=0.5u period=1 rows=320

* ---------------------------------------------------------------------------
* Pinned photodiode stand-in
* ---------------------------------------------------------------------------
* The well holds 20 fF of charge below the pinning level (0.5 V) and only
* 1 fF above it. That 1 fF absorbs the transfer gate's turn-off coupling, so
* no signal spills back into the well.
* Charge form, because a voltage-dependent C is not charge conserving.
Cpd     photo vss   Q={20f*(v(photo) - max(v(photo) - 0.5, 0)
+ - 0.01*ln(1 + exp(-abs(v(photo) - 0.5)/0.01))) + 1f*v(photo)}
Iphoto  photo vss   pulse(0 {charge/d_expose} {t_expose} 1n 1n {d_expose-1n} {period})
* bleeder to keep the operating point off the well
Rempty  photo vdd   1e14

* ---------------------------------------------------------------------------
* Pixel devices
* ---------------------------------------------------------------------------
XTX     fd    tx    photo vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0 ad=0.12 ps=0 pd=1.42
* Minimum size, because the channel charge that spills back into the well
* at turn-off is lost from the signal. The source junction belongs to the
* photodiode stand-in.

XRST    vdd   rst   fd    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0 ad=0.12 ps=0 pd=1.42
* Minimum size for the least channel charge on fd at reset release. The fd
* diffusion is shared with the transfer gate, whose drain carries it.

Cfd     fd    vss   2f

XSF     vdd   fd    sfout vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
* wide for a low VGS at 2 uA, so the column keeps headroom at ss

XSEL    sfout sel   far   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
* minimum length for a small drop in series with the follower

* ---------------------------------------------------------------------------
* Column line, pixel at the far end
* ---------------------------------------------------------------------------
* Wire of 2 kohm and 300 fF in four sections. The off select transistors of
* the other rows add about 0.9 fF each, spread along the line.
Rw1     far   n1    500
Rw2     n1    n2    500
Rw3     n2    n3    500
Rw4     n3    col   500
Cw0     far   vss   {37.5f + (rows-1)*0.9f/8}
Cw1     n1    vss   {75f + (rows-1)*0.9f/4}
Cw2     n2    vss   {75f + (rows-1)*0.9f/4}
Cw3     n3    vss   {75f + (rows-1)*0.9f/4}
Cw4     col   vss   {37.5f + (rows-1)*0.9f/8}

.ends pixel
