.subckt beta_ref VIN VSS EN ENB IBIAS

* CORE
* The current sits near U_T ln(4) / R. The pair is not deep in weak inversion, so R is 115 kOhm for 0.5 uA at tt.
* gm/ID 20 at 0.48 uA, L 4 for ro
xn1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* K = 4 units for a common centroid, gm/ID 23 at 0.12 uA each
xn2a pgate ngate degeneration VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b pgate ngate degeneration VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c pgate ngate degeneration VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d pgate ngate degeneration VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 115 kOhm in four segments
xr1 degeneration segment1 VSS sky130_fd_pr__res_high_po w=0.69 l=60
xr2 segment1 segment2 VSS sky130_fd_pr__res_high_po w=0.69 l=60
xr3 segment2 segment3 VSS sky130_fd_pr__res_high_po w=0.69 l=60
xr4 segment3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60

* gm/ID 8.6 at 0.48 uA for matching, lvt for 0.77 V Vsg at ss -20 C, two units a side to interdigitate
xp3a ngate pgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3b ngate pgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4a pgate pgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4b pgate pgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* copy of xn1, gm/ID 20 at 0.5 uA
xnout IBIAS ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN CLAMPS
* L 0.5 for leakage
xclampn ngate ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampp pgate EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP
* The rising EN edge kicks the sense node up through the capacitor, so the start-up
* draws no static current. A VIN ramp with EN tied high kicks it the same way.
* 50 fF against about 4 fF on the sense node
xkick sense EN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* sense held low while EN is low
xhold sense ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* W/L of xn1, ends the kick once ngate rises
xsense sense ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pulls pgate low for 25 to 50 ns, xp4 limits the pulse to 14 to 41 uA
xinject pgate sense inject VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch inject EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends beta_ref
