* reference rate limit of ref_monitor, bisected over the reference period
.csparam vsupply={vdd}
.csparam lowest={lowest}
.csparam highest={highest}
.csparam steps={steps}
.csparam cycles={cycles}
.csparam rate={rate}

* supplies
vsupply vdd 0 {vdd}
vmonitor vdd_monitor 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through kit inverters
vsource source 0 pulse(0 {vdd} 1n 80p 80p {0.5/rate-80p} {1/rate})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4

* monitor, with the line's input inverter as the other load on ref
xmonitor ref ref_ok ref_fast vdd_monitor 0 ref_monitor
xline_input line_ref_b ref vdd 0 sg13g2_inv_1
xwire_ref ref 0 cparasitic C=5f

.option klu

* The first reading is taken at the shortest period and the second at the longest, so that the
* bisection starts from a bracket that the circuit itself has shown. Each run lasts a few periods
* and reads ref_fast a tenth of a period before its last rising edge.
.control
set results = model_rate.txt
shell rm -f model_rate.txt
let low = lowest
let high = highest
let count = 0
while count < steps + 2
  let period = (low + high) / 2
  if count = 0
    let period = lowest
  end
  if count = 1
    let period = highest
  end
  let width = period / 2 - 80p
  let stop = 1n + cycles * period
  let probe = stop - 0.1 * period
  alter @vsource[pulse] = [ 0 $&vsupply 1n 80p 80p $&width $&period ]
  tran 20p $&stop
  meas tran level find v(ref_fast) at=$&probe
  echo "rate $&period $&level" >> $results
  if count > 1
    if level > vsupply / 2
      let low = period
    else
      let high = period
    end
  end
  destroy all
  let count = count + 1
end

* monitor supply current over whole periods at the design rate
let period = 1 / rate
let width = period / 2 - 80p
let stop = 1n + (cycles + 2) * period
let start = stop - cycles * period
alter @vsource[pulse] = [ 0 $&vsupply 1n 80p 80p $&width $&period ]
tran 20p $&stop
meas tran supply avg i(vmonitor) from=$&start to=$&stop
echo "supply $&supply" >> $results
.endc
