* ---------------------------------------------------------------------------
* col_load.spice   cascoded 2 uA column line sink
* ---------------------------------------------------------------------------
.subckt col_load col vbn vbc vss

* cascode
XMC col vbc mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
+ as=0.58 ad=0.58 ps=5.16 pd=5.16
* l=1 keeps VDSsat near 0.05 V at 2 uA, so col can fall to 0.35 V

* sink
XMS mid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2
+ as=0.58 ad=0.58 ps=5.16 pd=5.16
* Two w=1 fingers, so the w=1 l=4 bias diode copies it at exactly 2:1. A single
* w=2 finger runs 12% high at tt from the kit's narrow-width shift.

* wire load
Cmid mid vss 2f

.ends col_load
