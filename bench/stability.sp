* Loop gain of the integrator and the gain stage, amplifying and reset states
.include ip/integrator.spice
.include ip/gain8.spice

.param reset=0

* Supplies and levels
vdd vdd 0 {vdd}
vmida mida_src 0 {vdd/2}
rmida mida_src mida 1k
vmidb midb_src 0 {vdd/2}
rmidb midb_src midb 1k
iiba1 0 iba1 5u
iiba2 0 iba2 5u
iibb1 0 ibb1 5u
iibb2 0 ibb2 5u
vcalh vcalh 0 {vdd/2+0.03}
vcall vcall 0 {vdd/2-0.03}
vlow low 0 0
vhigh high 0 {vdd}
vmr mr 0 {reset*vdd}
vmrb mr_b 0 {(1-reset)*vdd}

* Integrator loop, broken at the OTA output
xotaa vdd 0 holda ina outa iba1 integrator_ota
vproba inta outa dc 0 ac 0
iproba 0 inta dc 0 ac 0
xneta vdd 0 ina inta holda mida mr mr_b low high low high high low vcalh vcall integrator_network
csensa ina 0 10p
xgaina vdd 0 inta ampa mida iba2 high low gain8
camp_a ampa 0 2.1p

* The 1 TH chokes hold the DC point of the open switches and of the floating hold node. They are open circuits above a few hertz.
lhold_a mida holda 1t
ldc_a inta ina 1t

* Gain-stage loop, broken at the OTA output
xintb vdd 0 inb intb midb ibb1 mr mr_b high low low high high low vcalh vcall integrator
csensb inb 0 10p
ldc_int_b intb inb 1t
xotab vdd 0 midb sumb outb ibb2 gain8_ota
vprobb ampb outb dc 0 ac 0
iprobb 0 ampb dc 0 ac 0
xnetb vdd 0 intb sumb ampb mr mr_b gain8_network
campb ampb 0 2.1p
ldc_b ampb sumb 1t

.control
let failed = 0

foreach state 0 1
  alterparam reset=$state
  reset

  * Voltage injection
  alter vproba ac = 1
  alter vprobb ac = 1
  alter iproba ac = 0
  alter iprobb ac = 0
  ac dec 40 100 1g
  let tva = -v(outa)/v(inta)
  let tvb = -v(outb)/v(ampb)
  let tv_int = tva
  let tv_gain = tvb
  set vplot = $curplot

  * Current injection
  alter vproba ac = 0
  alter vprobb ac = 0
  alter iproba ac = 1
  alter iprobb ac = 1
  ac dec 40 100 1g
  let ia = -i(vproba)
  let ibg = -i(vprobb)
  let tia = -ia/(ia + 1)
  let tib = -ibg/(ibg + 1)
  let tv_int = {$vplot}.tv_int
  let tv_gain = {$vplot}.tv_gain
  let t_int = (tv_int*tia - 1)/(tv_int + tia + 2)
  let t_gain = (tv_gain*tib - 1)/(tv_gain + tib + 2)
  let tdb_int = db(t_int)
  let tdb_gain = db(t_gain)
  let margin_int = 180 + cph(t_int)*180/pi
  let margin_gain = 180 + cph(t_gain)*180/pi

  * Crossover and margin
  * Found by a loop rather than meas, whose own printout would add stray figures.
  foreach loop int gain
    let tdb = tdb_$loop
    let margin = margin_$loop
    let fc = -1
    let pm = -1000
    let k = 0
    while k < length(tdb) - 1
      if fc < 0 and tdb[k] >= 0 and tdb[k+1] < 0
        let x = tdb[k]/(tdb[k] - tdb[k+1])
        let fc = exp(ln(real(frequency[k])) + x*ln(real(frequency[k+1])/real(frequency[k])))
        let pm = margin[k] + x*(margin[k+1] - margin[k])
      end
      let k = k + 1
    end
    if fc < 0
      let failed = 1
    end
    let t0 = tdb[0]
    set pm_$loop = "$&pm"
    set fc_$loop = "$&fc"
    set t0_$loop = "$&t0"
  end

  if $state = 1
    set name = reset
  else
    set name = amp
  end
  set pm_int_$name = $pm_int
  set fc_int_$name = $fc_int
  set t0_int_$name = $t0_int
  set pm_gain_$name = $pm_gain
  set fc_gain_$name = $fc_gain
  set t0_gain_$name = $t0_gain
end

if failed > 0
  echo stability: a loop-gain measure failed and no figures are printed
  quit 1
end

echo pm_integrator_amp_deg = $pm_int_amp
echo fc_integrator_amp_hz = $fc_int_amp
echo loop_integrator_amp_db = $t0_int_amp
echo pm_integrator_reset_deg = $pm_int_reset
echo fc_integrator_reset_hz = $fc_int_reset
echo loop_integrator_reset_db = $t0_int_reset
echo pm_gain_amp_deg = $pm_gain_amp
echo fc_gain_amp_hz = $fc_gain_amp
echo loop_gain_amp_db = $t0_gain_amp
echo pm_gain_reset_deg = $pm_gain_reset
echo fc_gain_reset_hz = $fc_gain_reset
echo loop_gain_reset_db = $t0_gain_reset

* Worst of the two states
let pm_integrator = $pm_int_amp
if $pm_int_reset < $pm_int_amp
  let pm_integrator = $pm_int_reset
end
let pm_gain = $pm_gain_amp
if $pm_gain_reset < $pm_gain_amp
  let pm_gain = $pm_gain_reset
end
echo pm_integrator_deg = $&pm_integrator
echo pm_gain_deg = $&pm_gain
.endc
.end
