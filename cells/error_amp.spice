.subckt error_amp VIN VSS INP INN GATE IBIAS EN ENB

* BIAS MIRRORS
* gm/ID 9 at 0.5 uA, L 4 for ro and matching
xbias IBIAS IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top current of the floating pair, 0.5 uA
xtop P IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feeds of the VBN stack and the NMOS reference, 0.5 uA each
xfeedn VBN IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeedr NREFC IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The cascode keeps VIN off xbottom's current, which would otherwise pull 13 nA/V out of X at ss.
xfeedrcas NREF VCP NREFC VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS reference, gm/ID 17 at 0.5 uA
xnref NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom current of the floating pair, 0.5 uA
xbottom X NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink of the VBP stack, 0.5 uA
xsinkp VBP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE BIAS
* VCN is two lvt Vgs, so xturn's drain sits one lvt Vgs up, 0.53 V at ss, and xturncas keeps 0.18 V at 1.485 V.
xcasnfeed VCN IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasntop VCN VCN VCNB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; density of xturncas
xcasnbottom VCNB VCNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCP sits one regular-threshold Vsg under VIN, so the lvt cascodes leave 0.35 V across xpush and xfeedr at ss
* and 0.5 V at ff, where the lvt threshold falls much further than the regular one. Its feed mirrors VCNB, not NREF,
* because NREF itself comes through the VCP cascode and the two could hold each other off.
xcaspfeed VCP VCNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcaspdiode VCP VCP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 18 at 0.36 uA

* FIRST STAGE TAIL
* 2 uA, four units of the bias device
xtail1 TAIL IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 TAIL IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 TAIL IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 TAIL IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* gm/ID 17 at 1 uA a side. The 16 um2 a side still gives 2.7 mV of threshold sigma, since lvt PMOS match poorly.
* The pair sits in its own well tied to TAIL. With the well at VIN its gate capacitance carried the input ripple
* into FB, and that path set the rejection above 100 kHz.
xref1 DREF INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 DREF INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref3 DREF INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref4 DREF INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb1 DFB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb2 DFB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb3 DFB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb4 DFB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST STAGE MIRRORS
* gm/ID 17 at 1 uA, L 4 so the output node holds several megaohms
xdref DREF DREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfb DFB DFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference side pulls X down
xpull X DREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feedback side turns up through the PMOS mirror
xturn PMIRC DFB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMIR follows VIN, so xturn and xpush are cascoded. Bare, their drain conductances put 61 nA/V into X at ss,
* 4.7 mV/V at the input.
xturncas PMIR VCN PMIRC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 25
* lvt keeps the PMOS diode low enough for 1.485 V at ss
xpmir PMIRD PMIR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The diode side carries the same cascode, so xpmir and xpush see the same Vsd and the mirror adds no offset.
xpmircas PMIR VCP PMIRD VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpush XC PMIR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpushcas X VCP XC VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 17

* LAG NETWORK
* 375 kOhm and 7.3 pF set the mid-band gain and a lag zero near 58 kHz
xrlag1 X LAG1 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrlag2 LAG1 LAG2 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrlag3 LAG2 LAG3 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrlag4 LAG3 LAG4 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xrlag5 LAG4 LAG5 VSS sky130_fd_pr__res_high_po w=0.35 l=80
* four 30 um units, the largest that the kit draws, 7.3 pF
* After a wake the output settles through the lag doublet once the preset lets go, so fewer units shorten that tail.
* Four rather than six units shorten a 1 mA wake at ss by about 0.3 us with the preset below the 1 mA level, and
* cost 3 to 5 degrees at 10 uA.
xclag1 LAG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclag2 LAG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclag3 LAG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclag4 LAG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* LAG HOLD
* While EN is low this gate opens the lag network from the clamped X node, so the lag capacitor keeps its charge
* through a short sleep. Its 4 to 13 kOhm of on resistance add at most 3.4% to R_lag.
xholdn LAG5 EN LAG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp LAG5 ENB LAG VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SATURATION DETECTOR
* WAKE rises when either input device starves, that is at wake and after a large load step or release.
* The stack of two quarter-size mirrors sinks up to 0.25 uA in regulation against the 50 nA pull-up.
xdetref WAKE DREF DETS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetfb DETS DFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 nA pull-up, a tenth of the bias density
xdetup WAKE IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LAG CEILING
* In dropout FB stays only tens of mV under VREF, so neither input device starves while X climbs and winds the lag
* node up. WAKE is therefore also raised once X asks the sink for three to seven times its full-load current.
* copy of the sink, 0.6 uA at the 1 mA level, trips at 1 uA, 55 to 130 mV over it
xceilsense CEIL X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 uA reference, two bias units
xceilref1 CEIL IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xceilref2 CEIL IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* overrides the detector stack
xceilup WAKE CEIL VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the pull-up off while EN is low
xceiloff CEIL EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LAG PRESET
* While WAKE is high a copy of the sink at W/3.3, fed 4 uA, holds the lag node at the level of a 13 uA sink, so the
* lag capacitor never winds up during a slew or a dropout. The follower from VBN still holds it over the idle level
* while the first stage pulls X down after a release.
* 13 uA lies between the idle sink and the 31 to 38 uA of 1 mA, since the output settles through the lag doublet
* from whatever level the preset leaves. Preset at 1 mA, a wake at 10 uA kept the pass on for 2 us after the output
* arrived and peaked 25 mV over its final level, with only the load to bleed it back.
xpresw PRES WAKE VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower, a copy of the VBN replica, 0.5 uA at the idle level
xpreup PRES VBN LAG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feed, 4 uA at tt, four double bias units
xprefeed1 FEEDD IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefeed2 FEEDD IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefeed3 FEEDD IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefeed4 FEEDD IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefeedsw FEED WAKEB FEEDD VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the sink at its L, wide so the 2 uA that X drives into the lag node while it slews moves the level little
* W 6 rather than 5 because at W 5 a wake at no load at ss, 85 C peaked 12.9 mV over its final level, just outside 1%.
xpredn FEED FEED VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* One lvt switch joins the copy to the lag node, since in a dropout at 1.2 V in an nfet_01v8 switch has too little
* gate drive. It opens before the inverter stops the feed, so the copy never pulls the lag node down on its own as
* WAKE falls.
xpreset LAG WAKE FEED VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* In a sag to 1.2 V at ss, -20 C the nfet's body effect leaves it off with the lag node over 0.64 V, and X wound
* the node up to 1.03 V. This lvt pfet conducts there, so the two make a transmission gate and the node stays at
* 0.62 to 0.64 V. Its gate is WAKEB, which rises late, while the feed too is still on, so it can't pull the node
* down.
xpresetp LAG WAKEB FEED VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trips low, near 0.6 V
xwakeinvn WAKEB WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwakeinvp WAKEB WAKE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LAG FLOOR
* After a release the output overshoot bleeds through 11 uA for tens of us, and the first stage winds the lag node down
* meanwhile. This follower holds it about 0.17 V under idle, where it sources 0.5 uA. It carries 7 nA at idle.
xfloor VIN VBN LAG VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CLASS-AB BIAS STACKS
* VBN is the sink replica, at the output density, plus the floating NMOS replica
xrepn VR VR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepfn VBN VBN VR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP is the source replica plus the floating PMOS replica
xrepp VQ VQ VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepfp VBP VBP VQ VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FLOATING PAIR
* xfn runs at a quarter of its replica's W/L, so xfp carries 0.31 uA and xfn 0.19 uA at 10 uA. P then follows X with
* little gain of its own. At equal density a mismatch draw could starve xfp, and P's gain of up to five from X doubled
* the 10 uA crossover and left 30 degrees of margin. L 2 on both for matching.
xfn P VBN X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp X VBP P VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* sink, gm/ID 24 at the 5 uA idle and 20 at the 31 uA full-load sink
xsink SD X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Gated by VBN, this cascode sets the wake sink, 140 uA at ss and 250 uA at tt, so the pass ramp stays under 10 mA.
* W 3 because W 2 left GATE at 0.13 V and the sink at 119 uA at ss, short of the 125 uA that the wake budget takes.
xlimit GATE VBN SD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* source, gm/ID 13 at 5 uA, L 1 keeps it biased at ff
xsource GATE P VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* POWER-DOWN CLAMPS
* L 0.5 because an L 0.15 switch leaks tens of nA at ff 85 C
xoffbias IBIAS EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffp P EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffvbp VBP EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffmir PMIR EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffx X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffvbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffwake WAKE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffnref NREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends error_amp
