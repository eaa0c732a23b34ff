* edge arbiters raced by line-like taps through copies of the combiner's input stage, null found by bisection
.param front_race=lead
.param line_race={lead+gap}
.param stop={line_race+settle}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* tap 8 is fixed, tap 0 falls front_skew before its rise and tap 16 rises line_skew after its fall
* tap 16 starts high and falls with tap 8's rise as in the line, so the line mutex starts with both requests high
* the control block sets both skews on sources 0 and 16 before each race
vsource0 source0 0 pwl(0 {vdd} {front_race} {vdd} {front_race+edge} 0 {line_race} 0 {line_race+edge} {vdd})
vsource8 source8 0 pwl(0 0 {front_race} 0 {front_race+edge} {vdd} {line_race} {vdd} {line_race+edge} 0)
vsource16 source16 0 pwl(0 {vdd} {front_race} {vdd} {front_race+edge} 0 {line_race} 0 {line_race+edge} {vdd})

* two kit inverters shape each tap to the slope of a starved cell at lock
xshape_first0 shaped0 source0 vdd_bench 0 sg13g2_inv_1
xshape_first8 shaped8 source8 vdd_bench 0 sg13g2_inv_1
xshape_first16 shaped16 source16 vdd_bench 0 sg13g2_inv_1
xshape_load0 shaped0 0 cparasitic C={shape_load}
xshape_load8 shaped8 0 cparasitic C={shape_load}
xshape_load16 shaped16 0 cparasitic C={shape_load}
xshape_second0 tap0 shaped0 vdd_bench 0 sg13g2_inv_1
xshape_second8 tap8 shaped8 vdd_bench 0 sg13g2_inv_1
xshape_second16 tap16 shaped16 vdd_bench 0 sg13g2_inv_1
xtap_load0 tap0 0 cparasitic C={tap_load}
xtap_load8 tap8 0 cparasitic C={tap_load}
xtap_load16 tap16 0 cparasitic C={tap_load}

* tap 0 through the I combiner's input stage, with the combiner's load on true0 and complement0
xinput_p0 inverted0 tap0 vdd vdd sg13_lv_pmos w=2.35u l=0.16u ng=1 m=1
xinput_n0 inverted0 tap0 0 0 sg13_lv_nmos w=0.75u l=0.16u ng=1 m=1
xbuffer_p0 buffered0 inverted0 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1 m=1
xbuffer_n0 buffered0 inverted0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=1 m=1
xpass_p0 true0 0 buffered0 vdd sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
xpass_n0 true0 vdd buffered0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xcomplement_p0 complement0 buffered0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xcomplement_n0 complement0 buffered0 0 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xweak_p0 complement0 true0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xweak_n0 complement0 true0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xweak_p1 true0 complement0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xweak_n1 true0 complement0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlegs_p0 vdd true0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=4
xlegs_n0 0 true0 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=4
xlegs_p1 vdd complement0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=4
xlegs_n1 0 complement0 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=4
* the arbiter's input as the dummy that the I combiner's true0 carries
xarbiter_p0 vdd true0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xarbiter_n0 0 true0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* taps 8 and 16 through the line's dummy combiner inputs
xinput_p8 inverted8 tap8 vdd vdd sg13_lv_pmos w=2.35u l=0.16u ng=1 m=1
xinput_n8 inverted8 tap8 0 0 sg13_lv_nmos w=0.75u l=0.16u ng=1 m=1
xbuffer_p8 sense8 inverted8 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2 m=1
xbuffer_n8 sense8 inverted8 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2 m=1
xinput_p16 inverted16 tap16 vdd vdd sg13_lv_pmos w=2.35u l=0.16u ng=1 m=1
xinput_n16 inverted16 tap16 0 0 sg13_lv_nmos w=0.75u l=0.16u ng=1 m=1
xbuffer_p16 sense16 inverted16 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2 m=1
xbuffer_n16 sense16 inverted16 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2 m=1

* the sampler, with estimated wires from the line and the combiner
xsampler complement0 sense8 sense16 d_line d_front vdd 0 edge_sampler
xwire_complement0 complement0 0 cparasitic C=5f
xwire_sense8 sense8 0 cparasitic C=5f
xwire_sense16 sense16 0 cparasitic C=5f

* the latches start from the held decisions, and the line mutex starts granted to the side that made its decision
.ic v(xsampler.front_held)={front_start*vdd} v(xsampler.front_held_b)={(1-front_start)*vdd}
.ic v(xsampler.line_held)={line_start*vdd} v(xsampler.line_held_b)={(1-line_start)*vdd}
.ic v(xsampler.line_mutex_a)={(1-line_start)*vdd} v(xsampler.line_mutex_b)={line_start*vdd}

.option reltol={reltol} trtol={trtol}
.csparam supply={vdd}
.csparam front_race={front_race}
.csparam line_race={line_race}
.csparam stop={stop}
.csparam edge={edge}
.csparam step={step}
.csparam largest_step={largest_step}
.csparam span={span}
.csparam steps={steps}
.csparam allowance={allowance}
.control
let half_supply = supply/2
let pass = 0
let last = steps+3
let front_skew_now = 0
let line_skew_now = 0
let start_now = 0
let front_centre = 0
let line_centre = 0
let front_low = 0
let front_high = 0
let line_low = 0
let line_high = 0
while pass <= last
* the held decisions sit in initial conditions, so only the last race reloads the circuit
  if pass = last
    alterparam front_start=1
    alterparam line_start=1
    reset
    let start_now = 1
  end
  let front_fall = front_race-front_skew_now
  let front_fallen = front_fall+edge
  let line_rise = line_race+line_skew_now
  let line_risen = line_rise+edge
  let front_risen = front_race+edge
  let line_released = line_race+edge
  alter @vsource0[pwl] = [ 0 $&supply $&front_fall $&supply $&front_fallen 0 $&line_race 0 $&line_released $&supply ]
  alter @vsource16[pwl] = [ 0 $&supply $&front_race $&supply $&front_risen 0 $&line_rise 0 $&line_risen $&supply ]
  tran $&step $&stop 0 $&largest_step
  meas tran tap0_fall when v(tap0)=$&half_supply fall=1
  meas tran tap8_rise when v(tap8)=$&half_supply rise=1
  meas tran tap8_fall when v(tap8)=$&half_supply fall=1
  meas tran tap16_rise when v(tap16)=$&half_supply rise=1
  meas tran complement0_rise when v(complement0)=$&half_supply rise=1
  meas tran true8_rise when v(xsampler.true8)=$&half_supply rise=1
  meas tran complement8_rise when v(xsampler.complement8)=$&half_supply rise=1
  meas tran true16_rise when v(xsampler.true16)=$&half_supply rise=1
* the front decision is read before tap 8 falls and takes away its request
  meas tran front_end find v(d_front) at=$&line_race
  meas tran line_end find v(d_line) at=$&stop
  let front_cross = 0
  let line_cross = 0
  let front_decision = front_end gt half_supply
  let line_decision = line_end gt half_supply
  if front_decision ne start_now
    meas tran front_cross_time when v(d_front)=$&half_supply cross=1
    let front_cross = front_cross_time
  end
  if line_decision ne start_now
    meas tran line_cross_time when v(d_line)=$&half_supply cross=1
    let line_cross = line_cross_time
  end
  echo "race $&pass $&front_skew_now $&line_skew_now $&start_now $&start_now $&tap0_fall $&tap8_rise $&complement0_rise $&true8_rise $&tap8_fall $&tap16_rise $&complement8_rise $&true16_rise $&front_end $&line_end $&front_cross $&line_cross"
* the race at zero skew centres the bracket where the arbiter inputs would meet, and one probe tries each end
  if pass = 0
    let front_centre = complement0_rise-true8_rise
    let line_centre = complement8_rise-true16_rise
    let front_low = front_centre-span
    let front_high = front_centre+span
    let line_low = line_centre-span
    let line_high = line_centre+span
    let front_skew_now = front_low
    let line_skew_now = line_low
  end
  if pass = 1
    let front_skew_now = front_high
    let line_skew_now = line_high
  end
  if pass >= 2
    if pass >= 3
      if front_decision
        let front_high = front_skew_now
      else
        let front_low = front_skew_now
      end
      if line_decision
        let line_high = line_skew_now
      else
        let line_low = line_skew_now
      end
    end
    let front_skew_now = (front_low+front_high)/2
    let line_skew_now = (line_low+line_high)/2
  end
* the last race repeats the low end, less the allowance for the held value, from a latch that holds the other decision
  if pass = last-1
    let front_skew_now = front_low-allowance
    let line_skew_now = line_low-allowance
  end
  let pass = pass+1
end
.endc
