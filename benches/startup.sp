bias_gen and trim_reference start-up from 0 V with 10 ns and 100 us supply ramps, and asleep then woken

* the users of each copy, and an I_b meter on vbtail
.subckt bias_users vdd vbcg vbsink vbtail vbsf vcmref vclamp wake meter
xsig vdd 0 padp ap vbcg vbsink vdd vclamp wake cg_input
xrep vdd 0 padn an vbcg vbsink vdd vclamp wake cg_input
xtail vdd vbtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=120 nf=30 ad=17.4 as=18.56 pd=129.28 ps=137.92
xfollowp vdd vbsf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xfollown vdd vbsf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xcmfb vdd vcmref cmsource 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
icmfb cmsource 0 10u
xmeter meter vbtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends

* the DAC with every segment on its dump, and a meter of one DAC unit on vbdac
.subckt reference_users vdd vbdac wake link link_b meter
xdac vdd 0 vbdac 0 0 0 0 0 0 0 0 0 0 vdd vdd wake link link_b trim_dac
xmeter meter vbdac 0 0 sky130_fd_pr__nfet_01v8 L=4.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* Each ramped copy is judged against itself: its settled current is the mean of a window before
* its kick, its settling time runs from vdd at 95% (or from the wake) until it stays within 5% of
* that, and after the kick (as the design copy's) it must return within 1%, so a second stable
* state or a stuck start-up circuit shows in the same sample.

* 10 ns ramp, settled 15 to 20 us, kicked at 20 us
vfast fast 0 pwl(0 0 10n {vdd})
ireffast fast reffast pwl(0 0 10n 10u)
rreffast fast reffast 10meg
xfast fast 0 reffast cgfast sinkfast tailfast sffast cmfast clampfast fast 0 fast 0 bias_gen
xusersfast fast cgfast sinkfast tailfast sffast cmfast clampfast fast meterfast bias_users
vmeterfast fast meterfast 0
ikickfast 0 xfast.vbn pulse(0 20u 20u 10n 10n 200n)
xreferencefast fast 0 dacfast loopfast loopfast trim_reference
xdacusersfast fast dacfast fast fast 0 unitfast reference_users
vunitfast fast unitfast 0
ikickreffast loopfast 0 pulse(0 20u 20u 10n 10n 200n)

* 100 us ramp, settled 105 to 110 us, kicked at 110 us
vslow slow 0 pwl(0 0 100u {vdd})
irefslow slow refslow pwl(0 0 100u 10u)
rrefslow slow refslow 10meg
xslow slow 0 refslow cgslow sinkslow tailslow sfslow cmslow clampslow slow 0 slow 0 bias_gen
xusersslow slow cgslow sinkslow tailslow sfslow cmslow clampslow slow meterslow bias_users
vmeterslow slow meterslow 0
ikickslow 0 xslow.vbn pulse(0 20u 110u 10n 10n 200n)
xreferenceslow slow 0 dacslow loopslow loopslow trim_reference
xdacusersslow slow dacslow slow slow 0 unitslow reference_users
vunitslow slow unitslow 0
ikickrefslow loopslow 0 pulse(0 20u 110u 10n 10n 200n)

* 10 ns ramp with enable low: the core and the reference come up asleep, the core read by its
* I_b R_s (node ns) and settled 7 to 10 us; enable rises at 10 us with a 150 ps edge through a
* sleep_control, settled 16 to 20 us, kicked at 20 us
vwake wake 0 pwl(0 0 10n {vdd})
irefwake wake refwake pwl(0 0 10n 10u)
rrefwake wake refwake 10meg
venable enablesource 0 pwl(0 0 10u 0 10.00015u {vdd})
renable enablesource enable 1k
xcontrol wake 0 enable wk wkb lk lkb sleep_control
xwake wake 0 refwake cgwake sinkwake tailwake sfwake cmwake clampwake wk wkb lk lkb bias_gen
xuserswake wake cgwake sinkwake tailwake sfwake cmwake clampwake wk meterwake bias_users
vmeterwake wake meterwake 0
ikickwake 0 xwake.vbn pulse(0 20u 20u 10n 10n 200n)
xreferencewake wake 0 dacwake loopwake loopwake trim_reference
xdacuserswake wake dacwake wk lk lkb unitwake reference_users
vunitwake wake unitwake 0
ikickrefwake loopwake 0 pulse(0 20u 20u 10n 10n 200n)

* design values
* These copies run from a steady supply and are kicked, the bias into its core diode node and
* the reference on its mirror gates, so their settled currents do not depend on the start-up circuits.
vdesign design 0 {vdd}
irefdesign design refdesign 10u
rrefdesign design refdesign 10meg
xdesign design 0 refdesign cgdesign sinkdesign taildesign sfdesign cmdesign clampdesign design 0 design 0 bias_gen
xusersdesign design cgdesign sinkdesign taildesign sfdesign cmdesign clampdesign design meterdesign bias_users
vmeterdesign design meterdesign 0
ikick 0 xdesign.vbn pulse(0 20u 1u 10n 10n 200n)
xreferencedesign design 0 dacdesign loopdesign loopdesign trim_reference
xdacusersdesign design dacdesign design design 0 unitdesign reference_users
vunitdesign design unitdesign 0
ikickreference loopdesign 0 pulse(0 20u 1u 10n 10n 200n)

.control
set num_threads=1
* trapezoidal integration rang point to point on the woken copy's unit meter (1.2% at ff)
option method=gear
save v(fast) v(slow) v(wake) v(enable) v(xwake.ns) v(xdesign.ns)
+ i(vmeterfast) i(vmeterslow) i(vmeterwake) i(vmeterdesign)
+ i(vunitfast) i(vunitslow) i(vunitwake) i(vunitdesign)
tran 10n 120u 0 20n

let last = length(time) - 1
let vfinal = v(fast)[last]
let up = v(fast) ge (0.95 * vfinal)
let t95fast = vecmin(up * time + (1 - up))
let up = v(slow) ge (0.95 * vfinal)
let t95slow = vecmin(up * time + (1 - up))
let up = v(wake) ge (0.95 * vfinal)
let t95asleep = vecmin(up * time + (1 - up))
let up = v(enable) ge (0.5 * vfinal)
let t95wake = vecmin(up * time + (1 - up))

* design values from the kicked copies, 100 to 120 us
let window = time ge 100u
let ides = mean(window * i(vmeterdesign)) / mean(window)
let udes = mean(window * i(vunitdesign)) / mean(window)
let nsdes = mean(window * v(xdesign.ns)) / mean(window)

* the meter copies the four-unit vbtail reference, so it reads 4 I_b of the full-current core
let idesua = ides * 1e6 / 4
let udesua = udes * 1e6
let designfailures = 0
if t95wake > 11u
  echo "startup: enable never rose"
  let designfailures = designfailures + 1
end
if idesua < 5
  echo "startup: design current below the 5 uA floor"
  let designfailures = designfailures + 1
end
if idesua > 100
  echo "startup: design current above the 100 uA ceiling"
  let designfailures = designfailures + 1
end
if udesua < 2
  echo "startup: design unit below the 2 uA floor"
  let designfailures = designfailures + 1
end
if udesua > 10
  echo "startup: design unit above the 10 uA ceiling"
  let designfailures = designfailures + 1
end

* each copy: what it reads, its design value, when its clock starts, its settled window and its kick
let s_fast_bias = i(vmeterfast)
let s_fast_unit = i(vunitfast)
let s_slow_bias = i(vmeterslow)
let s_slow_unit = i(vunitslow)
let s_asleep_bias = v(xwake.ns)
let s_asleep_unit = i(vunitwake)
let s_wake_bias = i(vmeterwake)
let s_wake_unit = i(vunitwake)
let d_fast_bias = ides
let d_fast_unit = udes
let d_slow_bias = ides
let d_slow_unit = udes
let d_asleep_bias = nsdes
let d_asleep_unit = udes
let d_wake_bias = ides
let d_wake_unit = udes
let kicked_fast = 1
let kicked_slow = 1
let kicked_asleep = 0
let kicked_wake = 1
let settled_fast = 15u
let settled_slow = 105u
let settled_asleep = 7u
let settled_wake = 16u
let end_fast = 20u
let end_slow = 110u
let end_asleep = 10u
let end_wake = 20u

* A copy outside 0.7 to 1.4 of the design copy at the same corner is dead or in a second state:
* 40 mismatch samples put a copy within 11% of the design copy, a dead core reads under 0.1 of it,
* and the reference's second state read about 5 times the unit.
let ratio_low = 0.7
let ratio_high = 1.4

let kick_error_pct = 0
foreach copy fast slow asleep wake
  foreach part bias unit
    let s = s_{$copy}_{$part}
    let design = d_{$copy}_{$part}
    let t0 = t95{$copy}
    let t1 = settled_{$copy}
    let t2 = end_{$copy}
    let settledwindow = (time ge t1) * (time lt t2)
    let own = mean(settledwindow * s) / mean(settledwindow)
    let failed = 0

    * alive: within the window around the design copy
    let ratio = own / design
    if ratio < ratio_low
      echo "startup: $copy $part copy dead, $&ratio of the design copy"
      let failed = 1
    end
    if ratio > ratio_high
      echo "startup: $copy $part copy runaway, $&ratio of the design copy"
      let failed = 1
    end

    * settled: flat within 1% over its window
    let top = vecmax(settledwindow * s)
    let bottom = vecmin(settledwindow * s + (1 - settledwindow) * 1e3)
    let flat = (top - bottom) / own
    if flat > 0.01
      echo "startup: $copy $part copy still moving in its settled window"
      let failed = 1
    end

    * settling time against its own settled value
    let bad = (abs(s - own) gt (0.05 * own)) * (time ge t0) * (time lt t2)
    let tbad = vecmax(bad * time)
    let later = time gt tbad
    let settle = (vecmin(later * time + (1 - later)) - t0) * 1e6
    if settle < 0
      let settle = 0
    end

    * kicked after it settled, back within 1% of its own value
    let kicked = kicked_{$copy}
    if kicked > 0
      let returnwindow = (time ge (t2 + 6u)) * (time lt (t2 + 10u))
      let back = mean(returnwindow * s) / mean(returnwindow)
      let kickerror = abs(back / own - 1) * 100
      if kickerror > kick_error_pct
        let kick_error_pct = kickerror
      end
      if kickerror > 1
        echo "startup: $copy $part copy does not return within 1 percent after its kick"
        let failed = 1
      end
    end

    if failed > 0
      let settle = 999
    end
    if designfailures > 0
      let settle = 999
    end
    let settle_{$copy}_{$part} = settle
    let ratio_{$copy}_{$part} = ratio
  end
end

let settlefast = settle_fast_bias
let settleslow = settle_slow_bias
let settleasleep = settle_asleep_bias
let settlewake = settle_wake_bias
let settlebias = max(max(settlefast, settleslow), max(settleasleep, settlewake))
let unitfast = settle_fast_unit
let unitslow = settle_slow_unit
let unitasleep = settle_asleep_unit
let unitwake = settle_wake_unit
let settlereference = max(max(unitfast, unitslow), max(unitasleep, unitwake))
let settle = max(settlebias, settlereference)

let ratiofast = ratio_fast_bias
let ratioslow = ratio_slow_bias
let ratioasleep = ratio_asleep_bias
let ratiowake = ratio_wake_bias
let unitratiofast = ratio_fast_unit
let unitratioslow = ratio_slow_unit
let unitratioasleep = ratio_asleep_unit
let unitratiowake = ratio_wake_unit

echo "ib_design_ua = $&idesua"
echo "settle_fast_us = $&settlefast"
echo "settle_slow_us = $&settleslow"
echo "settle_asleep_us = $&settleasleep"
echo "settle_wake_us = $&settlewake"
echo "settle_bias_us = $&settlebias"
echo "unit_design_ua = $&udesua"
echo "reference_fast_us = $&unitfast"
echo "reference_slow_us = $&unitslow"
echo "reference_asleep_us = $&unitasleep"
echo "reference_wake_us = $&unitwake"
echo "settle_reference_us = $&settlereference"
echo "kick_error_pct = $&kick_error_pct"
echo "bias_ratio_fast = $&ratiofast"
echo "bias_ratio_slow = $&ratioslow"
echo "bias_ratio_asleep = $&ratioasleep"
echo "bias_ratio_wake = $&ratiowake"
echo "unit_ratio_fast = $&unitratiofast"
echo "unit_ratio_slow = $&unitratioslow"
echo "unit_ratio_asleep = $&unitratioasleep"
echo "unit_ratio_wake = $&unitratiowake"
echo "settle_us = $&settle"
.endc
.end
