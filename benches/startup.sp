bias_gen start-up from 0 V with 10 ns and 100 us supply ramps

* the users of each copy, and an I_b meter on vbtail
.subckt bias_users vdd vbcg vbsink vbtail vbsf vcmref vbdac meter
xsig vdd 0 padp ap vbcg vbsink cg_input
xrep vdd 0 padn an vbcg vbsink cg_input
xtail vdd vbtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=120 nf=30 ad=17.4 as=18.56 pd=129.28 ps=137.92
xfollowp vdd vbsf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=87.6 ps=96.36
xfollown vdd vbsf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=87.6 ps=96.36
xdac vdd 0 vbdac 0 0 0 0 0 0 0 0 0 0 vdd vdd trim_dac
xcmfb vdd vcmref cmsource 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
icmfb cmsource 0 10u
xmeter meter vbtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* 10 ns ramp
vfast fast 0 pwl(0 0 10n {vdd})
ireffast fast reffast pwl(0 0 10n 10u)
rreffast fast reffast 10meg
xfast fast 0 reffast cgfast sinkfast tailfast sffast cmfast dacfast bias_gen
xusersfast fast cgfast sinkfast tailfast sffast cmfast dacfast meterfast bias_users
vmeterfast fast meterfast 0

* 100 us ramp
vslow slow 0 pwl(0 0 100u {vdd})
irefslow slow refslow pwl(0 0 100u 10u)
rrefslow slow refslow 10meg
xslow slow 0 refslow cgslow sinkslow tailslow sfslow cmslow dacslow bias_gen
xusersslow slow cgslow sinkslow tailslow sfslow cmslow dacslow meterslow bias_users
vmeterslow slow meterslow 0

* design value
* This copy runs from a steady supply and is kicked into its core diode node, so its
* settled current does not depend on the start-up circuit.
vdesign design 0 {vdd}
irefdesign design refdesign 10u
rrefdesign design refdesign 10meg
xdesign design 0 refdesign cgdesign sinkdesign taildesign sfdesign cmdesign dacdesign bias_gen
xusersdesign design cgdesign sinkdesign taildesign sfdesign cmdesign dacdesign meterdesign bias_users
vmeterdesign design meterdesign 0
ikick 0 xdesign.vbn pulse(0 20u 1u 10n 10n 200n)

.control
set num_threads=1
save v(fast) v(slow) i(vmeterfast) i(vmeterslow) i(vmeterdesign)
tran 10n 110u 0 20n

let last = length(time) - 1
let window = time ge 100u
let ides = mean(window * i(vmeterdesign)) / mean(window)
let band = 0.05 * ides
let vfinal = v(fast)[last]

let up = v(fast) ge (0.95 * vfinal)
let t95fast = vecmin(up * time + (1 - up))
let bad = abs(i(vmeterfast) - ides) gt band
let badlast = bad[last]
let tbad = vecmax(bad * time)
let later = time gt tbad
let settlefast = (vecmin(later * time + (1 - later)) - t95fast) * 1e6
if settlefast < 0
  let settlefast = 0
end
if badlast > 0
  echo "startup: 10 ns ramp never settles within 5 percent of the design current"
  let settlefast = 999
end

let up = v(slow) ge (0.95 * vfinal)
let t95slow = vecmin(up * time + (1 - up))
let bad = abs(i(vmeterslow) - ides) gt band
let badlast = bad[last]
let tbad = vecmax(bad * time)
let later = time gt tbad
let settleslow = (vecmin(later * time + (1 - later)) - t95slow) * 1e6
if settleslow < 0
  let settleslow = 0
end
if badlast > 0
  echo "startup: 100 us ramp never settles within 5 percent of the design current"
  let settleslow = 999
end

let settle = settlefast
if settleslow > settlefast
  let settle = settleslow
end

* a dead or runaway design copy voids the figure
let idesua = ides * 1e6
if idesua < 5
  echo "startup: design current below the 5 uA floor"
  let settle = 999
end
if idesua > 100
  echo "startup: design current above the 100 uA ceiling"
  let settle = 999
end

echo "ib_design_ua = $&idesua"
echo "settle_fast_us = $&settlefast"
echo "settle_slow_us = $&settleslow"
echo "settle_us = $&settle"
.endc
.end
