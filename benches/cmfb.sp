* common-mode loop gain of each integrator at trim codes 0 and 15
.include spice/orchard_ladder.spice
.param vdd=1.8

vsupply vdd 0 dc {vdd}
xdut inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out cmo1 pgate1 cmo2 pgate2 cmo3 pgate3 vdd 0 ladder_core

* inputs from 10 kohm around vcm, 2 pf loads
ecommon common 0 vcm 0 1
rinp common inp 10k
rinn common inn 10k
cloadp outp 0 2p
cloadn outn 0 2p

* trim and test pins through 1 kohm
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
rtrim0 trim0 t0 1k
rtrim1 trim1 t1 1k
rtrim2 trim2 t2 1k
rtrim3 trim3 t3 1k
vtest testdrive 0 dc 0
rtest testdrive test_en 1k

* loop-gain probes between cmo and the load gates
vprobe1 cmo1 pgate1 dc 0 ac 0
iprobe1 0 cmo1 dc 0 ac 0
vprobe2 cmo2 pgate2 dc 0 ac 0
iprobe2 0 cmo2 dc 0 ac 0
vprobe3 cmo3 pgate3 dc 0 ac 0
iprobe3 0 cmo3 dc 0 ac 0

.control
let high = @vsupply[dc]
foreach code 0 15
  if $code = 15
    alter vtrim0 dc = $&high
    alter vtrim1 dc = $&high
    alter vtrim2 dc = $&high
    alter vtrim3 dc = $&high
  end
  foreach loop 1 2 3
    alter vprobe$loop ac = 1
    ac dec 20 0.1 100meg
    set injected = $curplot
    alter vprobe$loop ac = 0
    alter iprobe$loop ac = 1
    ac dec 20 0.1 100meg
    alter iprobe$loop ac = 0
    let v1 = {$injected}.v(cmo{$loop})
    let i1 = {$injected}.vprobe{$loop}#branch
    let v2 = v(cmo{$loop})
    let i2 = vprobe{$loop}#branch
    let loopgain = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
    let magnitude = mag(loopgain)
    let phase = 180/pi*cph(loopgain)
    meas ac crossover when magnitude=1 fall=1
    meas ac crossover_phase find phase at=crossover
    * with this return ratio a negative-feedback loop starts near 0 degrees, and a loop that starts
    * elsewhere gets no margin
    let start = phase[0]
    let margin = 180 + crossover_phase
    if abs(start) > 30
      let margin = -180
    end

    * the loop gain must stay below 1 from the crossover up to 100 mhz
    let above = real(frequency) gt crossover
    let peak_above = vecmax(magnitude*above)
    if peak_above >= 1
      let margin = -180
    end

    * gain margin where the phase first reaches -180 degrees above the crossover. a loop whose phase
    * never gets there takes it where its phase is lowest above the crossover.
    let lowest_phase = vecmin(phase + 1e6*(1 - above))
    if lowest_phase <= -180 and crossover_phase > -180
      meas ac phase_crossover when phase=-180 fall=1 from=crossover
      meas ac margin_gain find magnitude at=phase_crossover
    else
      let margin_gain = vecmax(magnitude*above*(phase eq lowest_phase))
    end
    let gain_margin = -20*log10(margin_gain)
    echo integ$loop code $code: crossover_hz = $&crossover dc_phase = $&start peak_above_crossover = $&peak_above lowest_phase = $&lowest_phase
    echo phase_margin_deg = $&margin
    echo gain_margin_db = $&gain_margin
    destroy all
  end
end
.endc
.end
