* stringtrim_ldo, extracted by Magic
.subckt stringtrim_ldo VIN VSS VOUT VREF EN TRIM0 TRIM1
+ TRIM2 TRIM3
X0 xcore_xamplifier_dfb xcore_FB xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 xcore_xamplifier_dfb xcore_FB xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X2 xcore_xamplifier_dfb xcore_FB xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 xcore_xamplifier_dfb xcore_FB xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 xcore_xamplifier_dref VREF xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X5 xcore_xamplifier_dref VREF xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X6 xcore_xamplifier_dref VREF xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X7 xcore_xamplifier_dref VREF xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X8 xcore_xamplifier_tail xcore_xamplifier_tail xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X9 xcore_xamplifier_tail xcore_xamplifier_tail xcore_xamplifier_tail xcore_xamplifier_tail sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X10 xcore_xamplifier_nref xcore_xamplifier_vcp xcore_xamplifier_nrefc VIN sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X11 xcore_GATE xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X12 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X13 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X14 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X15 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X16 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X17 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X18 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X19 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X20 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X21 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X22 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X23 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X24 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X25 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X26 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X27 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X28 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X29 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X30 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X31 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X32 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X33 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X34 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X35 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X36 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X37 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X38 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X39 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X40 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X41 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X42 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X43 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X44 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X45 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X46 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X47 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X48 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X49 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X50 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X51 VOUT xcore_GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.25
X52 xcore_FB xcore_xstring_tap8 VSS sky130_fd_pr__res_high_po_0p35 l=20
X53 xcore_FB VSS sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
C0 xcore_GATE xcore_FB 0.35f
C1 xcore_FB xcore_GATE 15O
C2 xcore_FB VSS 12.1f
C3 xcore_GATE VSS 0.4p
.ends
