.subckt pass_fet VIN GATE VOUT

* REPLICA
xreplica GATE GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one pass unit, gm/ID 17 at 0.25 uA

* PASS DEVICE
* Forty copies of the replica unit rather than one wide device, so the 1:40 ratio holds under mismatch.
* W 240 carries 1 mA at a 0.285 V drop, 0.11 V beyond Vdsat, at ss -20 C (gm/ID 10, 4.7 uA/um).
* L 0.25 rather than 0.18 cuts the ff 85 C off leakage about 100 times and halves gds, for 0.26 pF at GATE at 10 uA.
xpass1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass2 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass3 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass4 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass5 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass6 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass7 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass8 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass9 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass10 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass11 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass12 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass13 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass14 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass15 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass16 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass17 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass18 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass19 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass20 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass21 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass22 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass23 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass24 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass25 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass26 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass27 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass28 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass29 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass30 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass31 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass32 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass33 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass34 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass35 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass36 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass37 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass38 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass39 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpass40 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends pass_fet
