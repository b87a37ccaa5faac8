* poles: gate node and FB node poles with the loop opened at FB and the reference driven, at {iload}
.param ripple=0 acsupply=0 code=8 iload=1e-5
.include ../benches/fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FBSTRING FBAMP stringtrim_core
* The inductor closes the loop at DC and the capacitor grounds the amplifier input for AC.
lopen FBSTRING FBAMP 1e6
copen FBAMP 0 1
venable enable 0 dc {vdd}
vloadset loadset 0 dc {iload}

.control
op
alter vreference acmag=1
ac dec 40 1k 1g
* the class-AB stage drives GATE as a current, so GATE over X shows the gate pole alone
let gate_z = mag(v(xdut.GATE))/mag(v(xdut.xamplifier.X))
let fb_ratio = mag(v(FBSTRING))/mag(v(VOUT))
meas ac gate_z_low find gate_z at=1k
let gate_edge = gate_z/gate_z_low - 0.7071
meas ac f_gate_pole when gate_edge=0 fall=1
meas ac fb_ratio_low find fb_ratio at=1k
* The compensated divider may keep its ratio past the sweep, so its change at 10 MHz is printed too.
let fb_change_db = db(fb_ratio/fb_ratio_low)
meas ac fb_change_10meg_db find fb_change_db at=10meg
.endc
.end
