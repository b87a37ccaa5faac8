.subckt power_down VIN VSS EN ENO ENB GATE

* ENABLE BUFFER
* L 0.5 for leakage, under 15 ns from the pin into 200 fF
xinv1n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2n ENO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p ENO ENB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PARK SWITCH
* L 0.5 keeps off leakage in pA at ff 85 C, 8 kOhm on at ss -20 C
xpark GATE ENO VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends power_down
