* Donqs core flip point: Cs - C2 at which the decision turns, with C2 at vdd/2 and at vdd/2 + 0.4 V
.include ip/core.spice
.include ip/drivers.spice

* One transient strobes at C2 = vdd/2, moves both levels up by span and strobes again.
* tmax caps the time step over the whole run so that the StrongARM's regeneration does not
* depend on where the time points fall; the run is short enough for that to stay cheap.
.param span=0.4 strobe1=30n strobe2=170n move=60n width=20n read=15n tr=1n
.param tmax=50p
.csparam strobe1={strobe1}
.csparam strobe2={strobe2}
.csparam read={read}
.csparam tmax={tmax}
.csparam move={move}
.csparam moved={move + 10n}
.csparam stop={strobe2 + read + 5n}

* Supplies and bias
vdd vdd 0 {vdd}
vpre_src vpre_drive 0 {0.5*vdd}
rpre vpre_drive vpre 1k
vamp_src vamp_drive 0 {0.5*vdd}
ramp vamp_drive vamp 1k
iib 0 ib 5u

* C2 and Cs forced onto the held nets, the sampling and precharge switches stay open.
* vdiff is Cs - C2, set by the search below.
vlevel level 0 pwl(0 {0.5*vdd} {move} {0.5*vdd} {move + 10n} {0.5*vdd + span})
vc2 xcore.c2 level 0
vdiff xcore.cs level pwl(0 0 {move} 0 {move + 10n} 0)

* Phases: the switches held open, the StrongARM clock through a pair sized as the channel's xlatch
vlow low 0 0
vhigh high 0 {vdd}
rsthr low sthr 200
rsthr_b high sthr_b 200
rssig low ssig 200
rssig_b high ssig_b 200
rsdum low sdum 200
rsdum_b high sdum_b 200
rpre2 low pre2 200
rpre2_b high pre2_b 200
rpres low pres 200
rpres_b high pres_b 200
vlatch latch_source 0 pulse(0 {vdd} {strobe1} {tr} {tr} {width - tr} {strobe2 - strobe1})
rlatch latch_source latch_i 200
xlatch latch_i latch latch_b vdd 0 drivers_pair wnx=0.9 wpx=1.8 wnb=0.9 wpb=1.8

* Sequencer input
cdec dec 0 5f

xcore vdd 0 vamp vpre ib sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core

.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
save dec vdd

* Search on both levels at once: each level keeps its own bracket, and one transient per step
* reads both decisions. dec is high when Cs is above C2.
let t1 = strobe1 + read
let t2 = strobe2 + read
let low = vector(2) * 0 - 5m
let high = vector(2) * 0 + 5m
let failed = 0

* The two ends must give opposite decisions before the search starts
let step = 0
let steps = 13
while step < steps
  if step = 0
    let trial = low
  else
    if step = 1
      let trial = high
    else
      let trial = (low + high) / 2
    end
  end

  * vdiff carries one value, so each level's trial is applied in its own half of the run
  let first = trial[0]
  let second = trial[1]
  alter @vdiff[pwl] = [ 0 $&first $&move $&first $&moved $&second ]
  tran 10p $&stop 0 $&tmax

  let half = 0.5 * v(vdd)[0]
  let dec1 = -1
  let dec2 = -1
  meas tran dec1 find v(dec) at=$&t1
  meas tran dec2 find v(dec) at=$&t2
  if dec1 < -0.5 or dec2 < -0.5
    echo "core_flip: a decision was not measured at step $&step"
    quit 1
  end
  let above = vector(2)
  let above[0] = dec1 gt half
  let above[1] = dec2 gt half

  if step = 0
    if above[0] or above[1]
      let failed = 1
    end
  else
    if step = 1
      if not above[0] or not above[1]
        let failed = 1
      end
    else
      let k = 0
      while k < 2
        if above[k]
          let high[k] = trial[k]
        else
          let low[k] = trial[k]
        end
        let k = k + 1
      end
    end
  end
  if failed
    echo "core_flip: the decision does not turn inside plus and minus 5 mV"
    quit 1
  end
  destroy tran1
  let step = step + 1
end

let flip = (low + high) / 2 * 1e3
let flip_mid_mv = flip[0]
let flip_high_mv = flip[1]
let flip_mv = flip_mid_mv
if abs(flip_high_mv) > abs(flip_mid_mv)
  let flip_mv = flip_high_mv
end
let resolution_mv = (high[0] - low[0]) * 1e3
echo "flip_mid_mv = $&flip_mid_mv"
echo "flip_high_mv = $&flip_high_mv"
echo "flip_mv = $&flip_mv"
echo "resolution_mv = $&resolution_mv"
.endc
.end
