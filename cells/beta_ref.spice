.subckt beta_ref VIN VSS EN ENB IBIAS

* CORE
* The current sits near U_T ln(4) / R. The pair is not deep in weak inversion, so R is 107 kOhm for 0.49 uA at tt,
* which keeps the worst of 8 mismatch samples at ss above the 0.32 uA floor of the bias window.
* gm/ID 20 at 0.48 uA, L 4 for ro
xn1 ndiode ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* K = 4 units for a common centroid, gm/ID 23 at 0.12 uA each
xn2a ncore ngate degeneration VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b ncore ngate degeneration VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c ncore ngate degeneration VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d ncore ngate degeneration VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 107 kOhm in four segments
xr1 degeneration segment1 VSS sky130_fd_pr__res_high_po w=0.69 l=56
xr2 segment1 segment2 VSS sky130_fd_pr__res_high_po w=0.69 l=56
xr3 segment2 segment3 VSS sky130_fd_pr__res_high_po w=0.69 l=56
xr4 segment3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=56

* gm/ID 8.6 at 0.48 uA for matching, lvt for 0.77 V Vsg at ss -20 C, two units a side to interdigitate
xp3a pdiode pgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3b pdiode pgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4a pcore pgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4b pcore pgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODES
* Each cascode shares its mirror's gate and is 16 times wider in W/L, so its lower Vgs holds the mirror
* drain 0.13 V (NMOS) or 0.2 V (PMOS) from its rail at every VIN, which keeps every mirror's Vds equal.
xnc1 ngate ngate ndiode VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc2a pgate ngate ncore VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc2b pgate ngate ncore VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc2c pgate ngate ncore VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc2d pgate ngate ncore VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc3 ngate pgate pdiode VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc4 pgate pgate pcore VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT
* copy of xn1 and its cascode, gm/ID 20 at 0.5 uA
xnout nout ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncout IBIAS ngate nout VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN CLAMPS
* L 0.5 for leakage. On a slow EN edge ENB stays near 0.7 V for microseconds after ENO has risen, so the
* ngate clamp also needs the local complement of EN, which falls as fast as ENO rises.
xclampn ngate ENB clampsource VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampnlocal clampsource disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampp pgate EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local complement of EN
xdisablen disable EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdisablep disable EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP LATCH
* inject high pulls pgate down. EN low sets the latch, and so does a rising VIN while the core is off, because
* running low then holds xholdp on. Copies of the core clear it once the core runs, after which no branch
* of the latch conducts.
xsetp inject EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetn running disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weak holders, so that the copies win the fight at the flip. xholdp is lvt so that, after a sag to 0 V
* leaves running near 0.3 V, it sets the latch by VIN 1.1 V at ss, -20 C (a standard PMOS waited for 1.7 V).
xholdp inject running VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdn running inject VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* W/L of xn1 and of xp4, so each copies the core current
xclearn inject ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearp running pgate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Holds running low while VIN rises over a core that has stopped, so a sag to 0.5 V sets the latch again.
xlatchcap running VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* injector and its enable switch, xp4 limits the current
xinject pgate inject injectsource VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch injectsource EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends beta_ref
