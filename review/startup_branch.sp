* startup_branch: the reference's start-up current while enable is low and once the core runs
.param ripple=0 acsupply=0 code=8
.include ../benches/fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 pulse(0 {vdd} 20u 10n 10n 1 2)
vloadset loadset 0 dc 10u

.control
* The start-up draws from VIN through the injector (by way of the core's diode) and through the latch's
* PMOS side, so their drain currents add up to its share of the input current.
save @m.xdut.xcore.xreference.xinject.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xreference.xholdp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xreference.xsetp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xreference.xdisablep.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xreference.xclearp.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n 60u
let branch = abs(@m.xdut.xcore.xreference.xinject.msky130_fd_pr__nfet_01v8[id])
+ + abs(@m.xdut.xcore.xreference.xholdp.msky130_fd_pr__pfet_01v8_lvt[id])
+ + abs(@m.xdut.xcore.xreference.xsetp.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xreference.xdisablep.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xcore.xreference.xclearp.msky130_fd_pr__pfet_01v8_lvt[id])
let off = (time ge 10u) and (time le 20u)
let on = time ge 50u
let peak = (time ge 20u) and (time le 30u)
let branch_off_na = 1e9*mean(branch*off)/mean(off)
let branch_on_na = 1e9*mean(branch*on)/mean(on)
let branch_peak_ua = 1e6*vecmax(branch*peak)
print branch_off_na branch_on_na branch_peak_ua
.endc
.end
