* tree: resistance of the tap tree from the selected tap to FB at each trim code, with VOUT held at 1.2 V
.param ripple=0 acsupply=0 code=0
.include fixture.spice
xstring VOUT 0 FB TRIM0 TRIM1 TRIM2 TRIM3 VIN trim_string
venable enable 0 dc 0
vloadset loadset 0 dc 0
vhold hold 0 dc 1.2
rhold hold VOUT 1
* A unit AC current into FB returns through the tree to the tap, so the tree's resistance is the voltage across it.
ifeed 0 FB dc 0 ac 1

.control
set num_threads=1
save v(FB) v(xstring.tap0) v(xstring.tap1) v(xstring.tap2) v(xstring.tap3) v(xstring.tap4) v(xstring.tap5)
+ v(xstring.tap6) v(xstring.tap7) v(xstring.tap8) v(xstring.tap9) v(xstring.tap10) v(xstring.tap11)
+ v(xstring.tap12) v(xstring.tap13) v(xstring.tap14) v(xstring.tap15)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac lin 1 10 10
  let tree_kohm = mag(v(FB) - v(xstring.tap$code))/1e3
  echo "code $code"
  print tree_kohm
end
.endc
.end
