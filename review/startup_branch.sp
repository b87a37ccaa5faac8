* startup_branch: the reference's start-up branch current while enable is low and once the core runs
.param ripple=0 acsupply=0 code=8
.include ../benches/fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 pulse(0 {vdd} 20u 10n 10n 1 2)
vloadset loadset 0 dc 10u

.control
save @m.xdut.xcore.xreference.xinject.msky130_fd_pr__nfet_01v8[id] i(vsupply)
tran 20n 60u
let branch = @m.xdut.xcore.xreference.xinject.msky130_fd_pr__nfet_01v8[id]
meas tran branch_off avg branch from=10u to=20u
meas tran branch_on avg branch from=50u to=60u
meas tran branch_peak max branch from=20u to=30u
let branch_off_na = branch_off*1e9
let branch_on_na = branch_on*1e9
let branch_peak_ua = branch_peak*1e6
print branch_off_na branch_on_na branch_peak_ua
.endc
.end
