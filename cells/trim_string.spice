.subckt trim_string VOUT VSS FB TRIM0 TRIM1 TRIM2 TRIM3 VIN

* UPPER STRING
* Ten identical 58.1 kOhm units, interleaved with R_bot in the layout
xtop1 VOUT top1 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47 ; w 0.35 for 0.1% ratio sigma
xtop2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xtop3 top2 top3 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xtop4 top3 top4 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xtop5 top4 top5 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xtop6 top5 top6 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xtop7 top6 top7 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xtop8 top7 top8 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xtop9 top8 top9 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xtop10 top9 tap0 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47

* TAP SEGMENTS
* Graded so that tap k sits at 0.5 R_total / (0.97 + 0.004 k), with the contact head of each segment counted
xsegment0 tap0 tap1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.58
xsegment1 tap1 tap2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.56
xsegment2 tap2 tap3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.54
xsegment3 tap3 tap4 VSS sky130_fd_pr__res_high_po w=0.35 l=1.52
xsegment4 tap4 tap5 VSS sky130_fd_pr__res_high_po w=0.35 l=1.5
xsegment5 tap5 tap6 VSS sky130_fd_pr__res_high_po w=0.35 l=1.48
xsegment6 tap6 tap7 VSS sky130_fd_pr__res_high_po w=0.35 l=1.46
xsegment7 tap7 tap8 VSS sky130_fd_pr__res_high_po w=0.35 l=1.44
xsegment8 tap8 tap9 VSS sky130_fd_pr__res_high_po w=0.35 l=1.42
xsegment9 tap9 tap10 VSS sky130_fd_pr__res_high_po w=0.35 l=1.41
xsegment10 tap10 tap11 VSS sky130_fd_pr__res_high_po w=0.35 l=1.39
xsegment11 tap11 tap12 VSS sky130_fd_pr__res_high_po w=0.35 l=1.37
xsegment12 tap12 tap13 VSS sky130_fd_pr__res_high_po w=0.35 l=1.35
xsegment13 tap13 tap14 VSS sky130_fd_pr__res_high_po w=0.35 l=1.33
xsegment14 tap14 tap15 VSS sky130_fd_pr__res_high_po w=0.35 l=1.31

* LOWER STRING
* R_bot must be 1.08 kOhm above R_top for a symmetric table, too short to draw at w 0.35, so the offset is w 0.69
xoffset tap15 bottom0 VSS sky130_fd_pr__res_high_po w=0.69 l=1.18
xbottom1 bottom0 bottom1 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xbottom2 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xbottom3 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xbottom4 bottom3 bottom4 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xbottom5 bottom4 bottom5 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xbottom6 bottom5 bottom6 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xbottom7 bottom6 bottom7 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xbottom8 bottom7 bottom8 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xbottom9 bottom8 bottom9 VSS sky130_fd_pr__res_high_po w=0.35 l=57.47
xbottom10 bottom9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=57.47

* QUIET GATE RAIL
* The tree gates sit on this rail rather than on VIN, because each selected switch's channel capacitance carries
* its gate's ripple into the FB path, which the loop cannot reject above f_c. 850 kOhm and 1.19 pF put the pole
* near 160 kHz. The drivers leak under 0.1 nA at ff 85 C, so the rail stays within 0.1 mV of VIN.
* res_xhigh_po, since res_high_po would take 15 units of the string's length. ngspice drops its temperature
* coefficient, which would move the pole by under 10% at either end of the range.
xrail1 VIN rail1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=57.47 ; 424 kOhm, the string's unit length
xrail2 rail1 quiet VSS sky130_fd_pr__res_xhigh_po w=0.35 l=57.47 ; two units, both ends at the foot
xholdup1 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 7.9 fF/um2 inverted, 0.59 pF
xholdup2 VSS quiet VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* GATE DRIVERS
* Each pin drives one inverter only, and a second inverter gives the true select, so the tree never sees a pin
* and its gates carry the rail's ripple whatever drives TRIM.
xinvert0n trim0b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xinvert0p trim0b TRIM0 quiet quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; L 0.25 for leakage at ff 85 C, well on the rail
xinvert1n trim1b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert1p trim1b TRIM1 quiet quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert2n trim2b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert2p trim2b TRIM2 quiet quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert3n trim3b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert3p trim3b TRIM3 quiet quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrue0n trim0true trim0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrue0p trim0true trim0b quiet quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrue1n trim1true trim1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrue1p trim1true trim1b quiet quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrue2n trim2true trim2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrue2p trim2true trim2b quiet quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrue3n trim3true trim3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrue3p trim3true trim3b quiet quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TAP TREE
* nfets alone, so no VIN well sits on the FB path. They pass about 0.6 V with at least 1.45 V on their gates. After
* a wake FB relaxes from its capacitive ratio to its tap through four in series, so each is lvt at four times the
* minimum width, at most 33 kOhm over every code and 8 draws at ss, -20 C.
* level 1, TRIM0
xfirst0n0 tap0 trim0b first0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst0n1 tap1 trim0true first0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst1n0 tap2 trim0b first1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst1n1 tap3 trim0true first1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst2n0 tap4 trim0b first2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst2n1 tap5 trim0true first2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst3n0 tap6 trim0b first3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst3n1 tap7 trim0true first3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst4n0 tap8 trim0b first4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst4n1 tap9 trim0true first4 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst5n0 tap10 trim0b first5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst5n1 tap11 trim0true first5 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst6n0 tap12 trim0b first6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst6n1 tap13 trim0true first6 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst7n0 tap14 trim0b first7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfirst7n1 tap15 trim0true first7 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* level 2, TRIM1
xsecond0n0 first0 trim1b second0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsecond0n1 first1 trim1true second0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsecond1n0 first2 trim1b second1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsecond1n1 first3 trim1true second1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsecond2n0 first4 trim1b second2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsecond2n1 first5 trim1true second2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsecond3n0 first6 trim1b second3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsecond3n1 first7 trim1true second3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* level 3, TRIM2
xthird0n0 second0 trim2b third0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xthird0n1 second1 trim2true third0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xthird1n0 second2 trim2b third1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xthird1n1 second3 trim2true third1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* level 4, TRIM3
xfourth0n0 third0 trim3b FB VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfourth0n1 third1 trim3true FB VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* FEED-FORWARD
* The shunt MIM sets most of the capacitive ratio, so it tracks over the cap corners where the pair gate moves the other way
* 19.5 um sets the fast ratio near 0.57 against the string's 0.5, so FB leads VOUT for about 0.4 us after a fast
* move and the loop lets go before the output arrives. At 16.9 um, with the tap tree fast, a return from a sag to
* 1.2 V overshot 47 mV at ss.
xfeedforward FB VOUT sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 ; 760 fF, bottom plate on VOUT
* 13.5 um because the drawn FB net and tree carry about 120 fF more than the first estimate. At 15.5 um the extracted
* divider lagged VOUT by 2.8% during the wake ramp, and a wake at no load overshot by 45 mV.
xshunt FB VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5 ; 370 fF, plus about 210 fF of pair gate, wire and tree

.ends trim_string
