* core block transient: decisions, flip point and supply current
.include ip/core.spice

.param tedge=1n
.param tr1=1u
.param tw=4.9u
.param v0=1.0
.param vreset={0.5*vdd}
.param dv2=-2m
.param dv3=0.5m
.param dv4=-0.5m
.param dv5=400m
.param dv6=-0.5m

* Supplies and bias
vdd vdd 0 {vdd}
vpre_src vpre_drive 0 {0.5*vdd}
rpre vpre_drive vpre 1k
iib 0 ib 5u

* Gain stage output
* Every window steps from the reset level to v0 at R + 3.0 us and returns at R + 4.7 us.
* Data windows 2 to 6 add their own dv, and window 1 adds the value of vprobe so that
* the flip point can be searched without touching the rest of the run.
vbase base 0 pulse({vreset} {v0} {tr1+3u} {tedge} {tedge} {1.7u-tedge} {tw})
vhist hist base pwl(0 0
+ {tr1+2*tw+3u} 0 {tr1+2*tw+3u+tedge} {dv2} {tr1+2*tw+4.7u} {dv2} {tr1+2*tw+4.7u+tedge} 0
+ {tr1+3*tw+3u} 0 {tr1+3*tw+3u+tedge} {dv3} {tr1+3*tw+4.7u} {dv3} {tr1+3*tw+4.7u+tedge} 0
+ {tr1+4*tw+3u} 0 {tr1+4*tw+3u+tedge} {dv4} {tr1+4*tw+4.7u} {dv4} {tr1+4*tw+4.7u+tedge} 0
+ {tr1+5*tw+3u} 0 {tr1+5*tw+3u+tedge} {dv5} {tr1+5*tw+4.7u} {dv5} {tr1+5*tw+4.7u+tedge} 0
+ {tr1+6*tw+3u} 0 {tr1+6*tw+3u+tedge} {dv6} {tr1+6*tw+4.7u} {dv6} {tr1+6*tw+4.7u+tedge} 0)
vgate1 gate1 0 pulse(0 1 {tr1+tw+3u} {tedge} {tedge} {1.7u-tedge} 1)
vprobe probe 0 dc 2m
bamp amp_drive 0 v = v(hist) + v(probe)*v(gate1)
ramp amp_drive vamp 1k

* Phases
* Precharge opens 10 ns before the sample switches close, as the drivers break before make.
vpre2 pre2_drive 0 pwl(0 {vdd} {tr1-0.11u} {vdd} {tr1-0.11u+tedge} 0)
vsthr sthr_drive 0 pwl(0 0 {tr1-0.1u} 0 {tr1-0.1u+tedge} {vdd} {tr1+4.5u} {vdd} {tr1+4.5u+tedge} 0)
vssig ssig_drive 0 pulse(0 {vdd} {tr1-0.1u} {tedge} {tedge} {4.6u-tedge} {tw})
vsdum sdum_drive 0 pulse(0 {vdd} {tr1+tw-0.1u} {tedge} {tedge} {4.6u-tedge} {tw})
vlatch latch_drive 0 pulse(0 {vdd} {tr1+tw+4.6u} {tedge} {tedge} {0.1u-tedge} {tw})

* pres is the sum of a threshold-window part and a data-window part that never overlap
vpres_thr pres_thr 0 pwl(0 {vdd} {tr1-0.11u} {vdd} {tr1-0.11u+tedge} 0
+ {tr1+4.6u} 0 {tr1+4.6u+tedge} {vdd} {tr1+tw-0.11u} {vdd} {tr1+tw-0.11u+tedge} 0)
vpres_data pres_drive pres_thr pulse(0 {vdd} {tr1+tw+4.7u} {tedge} {tedge} {0.09u-tedge} {tw})

* Complements
bpre2_b pre2_b_drive 0 v = {vdd} - v(pre2_drive)
bsthr_b sthr_b_drive 0 v = {vdd} - v(sthr_drive)
bssig_b ssig_b_drive 0 v = {vdd} - v(ssig_drive)
bsdum_b sdum_b_drive 0 v = {vdd} - v(sdum_drive)
bpres_b pres_b_drive 0 v = {vdd} - v(pres_drive)
blatch_b latch_b_drive 0 v = {vdd} - v(latch_drive)

* Driver output resistance
rpre2 pre2_drive pre2 200
rpre2_b pre2_b_drive pre2_b 200
rsthr sthr_drive sthr 200
rsthr_b sthr_b_drive sthr_b 200
rssig ssig_drive ssig 200
rssig_b ssig_b_drive ssig_b 200
rsdum sdum_drive sdum 200
rsdum_b sdum_b_drive sdum_b 200
rpres pres_drive pres 200
rpres_b pres_b_drive pres_b 200
rlatch latch_drive latch 200
rlatch_b latch_b_drive latch_b 200

* Load of the sequencer input
cdec dec 0 5f

xcore vdd 0 vamp vpre ib sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core

.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
save dec xcore.c2 xcore.cs vdd#branch
set tr1 = 1e-6
set tw = 4.9e-6
set half = 0.9

* Full sequence
tran 1n 35.4u
let held = v(xcore.cs) - v(xcore.c2)
compose expected values 1 0 1 0 1 0
let correct = 0
let k = 1
foreach name plus2mv minus2mv plus0p5mv minus0p5mv plus400mv after400mv
  let tread = $tr1 + k*$tw + 4.8u
  let tlatch = $tr1 + k*$tw + 4.6u
  let vdec = v(dec)[floor(length(time) - mean(time ge tread)*length(time) + 0.5)]
  let vheld = held[floor(length(time) - mean(time ge tlatch)*length(time) + 0.5)]
  let bit = vdec gt $half
  let held_mv = vheld*1e3
  echo "dec_$name = $&bit"
  echo "held_$name = $&held_mv"
  let correct = correct + (bit eq expected[k - 1])
  let k = k + 1
end
echo "decisions_correct = $&correct"

* C2 droop between windows 4 and 6, which hold the same difference
let tlatch4 = $tr1 + 4*$tw + 4.6u
let tlatch6 = $tr1 + 6*$tw + 4.6u
let c2_w4 = v(xcore.c2)[floor(length(time) - mean(time ge tlatch4)*length(time) + 0.5)]
let c2_w6 = v(xcore.c2)[floor(length(time) - mean(time ge tlatch6)*length(time) + 0.5)]
let c2_droop_mv_40us = (c2_w6 - c2_w4)*1e3*40u/(2*$tw)
echo "c2_droop_mv_40us = $&c2_droop_mv_40us"

* Supply current
let tq1 = $tr1 + 2*$tw + 0.2u
let tq2 = $tr1 + 2*$tw + 4.5u
meas tran ipre avg i(vdd) from=$&tq1 to=$&tq2
let i_preamp_ua = -ipre*1e6
echo "i_preamp_ua = $&i_preamp_ua"
let tw1 = $tr1 + 2*$tw - 0.1u
let tw2 = $tr1 + 3*$tw - 0.1u
meas tran iwin avg i(vdd) from=$&tw1 to=$&tw2
let i_core_ua = -iwin*1e6
echo "i_core_ua = $&i_core_ua"

* Flip point search in data window 1
let tstop = $tr1 + $tw + 4.8u
set tstop = "$&tstop"
set lo = -8e-3
set hi = 8e-3
alter vprobe dc = $lo
tran 1n $tstop
let vdec = v(dec)[length(time) - 1]
let bit = vdec gt $half
set bit_lo = "$&bit"
alter vprobe dc = $hi
tran 1n $tstop
let vdec = v(dec)[length(time) - 1]
let bit = vdec gt $half
set bit_hi = "$&bit"
if $bit_lo = 0 and $bit_hi = 1
  repeat 8
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alter vprobe dc = $mid
    tran 1n $tstop
    let vdec = v(dec)[length(time) - 1]
    if vdec gt $half
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let offset_mv = ($lo + $hi)/2*1e3
  let offset_fc = offset_mv/16
  echo "offset_mv = $&offset_mv"
  echo "offset_fc = $&offset_fc"
else
  echo "error: flip point outside plus or minus 8 mV"
end
.endc
.end
