bias_gen and trim_reference start-up from 0 V with 10 ns and 100 us supply ramps

* the users of each copy, and an I_b meter on vbtail
.subckt bias_users vdd vbcg vbsink vbtail vbsf vcmref vclamp meter
xsig vdd 0 padp ap vbcg vbsink vdd vclamp vdd cg_input
xrep vdd 0 padn an vbcg vbsink vdd vclamp vdd cg_input
xtail vdd vbtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=120 nf=30 ad=17.4 as=18.56 pd=129.28 ps=137.92
xfollowp vdd vbsf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xfollown vdd vbsf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xcmfb vdd vcmref cmsource 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
icmfb cmsource 0 10u
xmeter meter vbtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends

* the DAC with every segment on its dump, and a meter of one DAC unit on vbdac
.subckt reference_users vdd vbdac meter
xdac vdd 0 vbdac 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 trim_dac
xmeter meter vbdac 0 0 sky130_fd_pr__nfet_01v8 L=4.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* 10 ns ramp
vfast fast 0 pwl(0 0 10n {vdd})
ireffast fast reffast pwl(0 0 10n 10u)
rreffast fast reffast 10meg
xfast fast 0 reffast cgfast sinkfast tailfast sffast cmfast clampfast fast 0 fast 0 bias_gen
xusersfast fast cgfast sinkfast tailfast sffast cmfast clampfast meterfast bias_users
vmeterfast fast meterfast 0
xreferencefast fast 0 dacfast loopfast loopfast trim_reference
xdacusersfast fast dacfast unitfast reference_users
vunitfast fast unitfast 0

* 100 us ramp
vslow slow 0 pwl(0 0 100u {vdd})
irefslow slow refslow pwl(0 0 100u 10u)
rrefslow slow refslow 10meg
xslow slow 0 refslow cgslow sinkslow tailslow sfslow cmslow clampslow slow 0 slow 0 bias_gen
xusersslow slow cgslow sinkslow tailslow sfslow cmslow clampslow meterslow bias_users
vmeterslow slow meterslow 0
xreferenceslow slow 0 dacslow loopslow loopslow trim_reference
xdacusersslow slow dacslow unitslow reference_users
vunitslow slow unitslow 0

* design values
* These copies run from a steady supply and are kicked, the bias into its core diode node and
* the reference on its mirror gates, so their settled currents do not depend on the start-up circuits.
vdesign design 0 {vdd}
irefdesign design refdesign 10u
rrefdesign design refdesign 10meg
xdesign design 0 refdesign cgdesign sinkdesign taildesign sfdesign cmdesign clampdesign design 0 design 0 bias_gen
xusersdesign design cgdesign sinkdesign taildesign sfdesign cmdesign clampdesign meterdesign bias_users
vmeterdesign design meterdesign 0
ikick 0 xdesign.vbn pulse(0 20u 1u 10n 10n 200n)
xreferencedesign design 0 dacdesign loopdesign loopdesign trim_reference
xdacusersdesign design dacdesign unitdesign reference_users
vunitdesign design unitdesign 0
ikickreference loopdesign 0 pulse(0 20u 1u 10n 10n 200n)

.control
set num_threads=1
save v(fast) v(slow) i(vmeterfast) i(vmeterslow) i(vmeterdesign) i(vunitfast) i(vunitslow) i(vunitdesign)
tran 10n 110u 0 20n

let last = length(time) - 1
let window = time ge 100u
let vfinal = v(fast)[last]
let up = v(fast) ge (0.95 * vfinal)
let t95fast = vecmin(up * time + (1 - up))
let up = v(slow) ge (0.95 * vfinal)
let t95slow = vecmin(up * time + (1 - up))

* bias current against its design value
let ides = mean(window * i(vmeterdesign)) / mean(window)
let band = 0.05 * ides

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

let settlebias = settlefast
if settleslow > settlefast
  let settlebias = settleslow
end

* the meter copies the four-unit vbtail reference, so it reads 4 I_b;
* a dead or runaway design copy voids the figure
let idesua = ides * 1e6 / 4
if idesua < 5
  echo "startup: design current below the 5 uA floor"
  let settlebias = 999
end
if idesua > 100
  echo "startup: design current above the 100 uA ceiling"
  let settlebias = 999
end

* DAC unit current against its design value
let udes = mean(window * i(vunitdesign)) / mean(window)
let band = 0.05 * udes

let bad = abs(i(vunitfast) - udes) gt band
let badlast = bad[last]
let tbad = vecmax(bad * time)
let later = time gt tbad
let unitfast = (vecmin(later * time + (1 - later)) - t95fast) * 1e6
if unitfast < 0
  let unitfast = 0
end
if badlast > 0
  echo "startup: 10 ns ramp never settles the reference within 5 percent of the design unit"
  let unitfast = 999
end

let bad = abs(i(vunitslow) - udes) gt band
let badlast = bad[last]
let tbad = vecmax(bad * time)
let later = time gt tbad
let unitslow = (vecmin(later * time + (1 - later)) - t95slow) * 1e6
if unitslow < 0
  let unitslow = 0
end
if badlast > 0
  echo "startup: 100 us ramp never settles the reference within 5 percent of the design unit"
  let unitslow = 999
end

let settlereference = unitfast
if unitslow > unitfast
  let settlereference = unitslow
end

let udesua = udes * 1e6
if udesua < 2
  echo "startup: design unit below the 2 uA floor"
  let settlereference = 999
end
if udesua > 10
  echo "startup: design unit above the 10 uA ceiling"
  let settlereference = 999
end

let settle = settlebias
if settlereference > settlebias
  let settle = settlereference
end

echo "ib_design_ua = $&idesua"
echo "settle_fast_us = $&settlefast"
echo "settle_slow_us = $&settleslow"
echo "settle_bias_us = $&settlebias"
echo "unit_design_ua = $&udesua"
echo "reference_fast_us = $&unitfast"
echo "reference_slow_us = $&unitslow"
echo "settle_reference_us = $&settlereference"
echo "settle_us = $&settle"
.endc
.end
