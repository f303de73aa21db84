* dlclkp_1 CLK min_pulse_width fall_constraint (low pulse), second bench with its own bisection
.lib "{models}" {process}
.include "{netlist}"

.param vdd={vdd}
.param load={load}
.param rclk={clock_ramp}
.param rgate={fast_gate_ramp}
.param lo={lo}
.param hi={hi}
.param res=0.25p
.temp {temp}

* TIMING
* The latch takes GATE's first level, CLK rises, and GATE changes while CLK is high: it falls when
* disabling and rises when enabling. Only the low pulse can then flip the latch. A width passes when
* it passes both ways, so the boundary is the larger of the two widths.
.param settle='0.4n + rclk + 40e3*load'
* The wide pulse is the method's reference margin.
.param wide='3n'
.param enabling=0
.param reference=0
.param width=hi
.param w='reference ? wide : width'
.param first=0.1n
.param change='first + rclk + 0.5*settle'
.param t0='first + rclk + settle'
.param gate0='enabling ? 0 : vdd'
* whole picoseconds, so that tran gets the stop time exactly through $&
.param tstop='ceil((t0 + w + rclk + settle)/1p)*1p'

* A pulse narrower than its ramp keeps the ramp's slope and is clipped into a triangle whose 50% width
* is still w. The third point lies on the rising edge (at 50% for the triangle), so the PWL times
* always increase.
.param triangle='w <= rclk ? 1 : 0'
.param tapex='t0 + (triangle ? (rclk + w)/2 : rclk)'
.param vapex='triangle ? vdd*(0.5 - w/(2*rclk)) : 0'
.param tup='t0 + (triangle ? w + rclk/2 : w)'
.param vup='triangle ? vdd/2 : 0'

.csparam vdd=vdd
.csparam lo=lo
.csparam hi=hi
.csparam res=res
.csparam rclk=rclk
.csparam t0=t0
.csparam tstop=tstop
.csparam simulated=width

* SOURCES
vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 'first' 0 'first+rclk' 'vdd' 't0' 'vdd' 'tapex' 'vapex' 'tup' 'vup' 't0+w+rclk' 'vdd')
vgate gate 0 pwl(0 'gate0' 'change' 'gate0' 'change+rgate' 'vdd-gate0')

* DEVICE UNDER TEST
xdut clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_1
cgclk gclk 0 'load'

.control
* one thread a run, as every ngspice run of the project
set num_threads=1
let half = vdd/2
let high = 0.9*vdd
let low = 0.1*vdd
let reference_disabling = -1
let reference_enabling = -1
let value = hi
let pass_at = hi
let fail_at = lo
let stage = 0
let passed = 0
let state = 0
let delay = -1
let after = 0
if lo le 0
  echo error: the failing end $&lo is no pulse
  quit 1
end

* REFERENCES: A WIDE LOW PULSE, EACH WAY
* disabling: CLK fall to GCLK fall; enabling: the CLK rise after the pulse to GCLK rise
alterparam reference = 1
let state = 0
while state lt 2
  alterparam enabling = $&state
  reset
  tran 1p $&tstop 0 1p
  if time[length(time) - 1] lt (tstop*(1 - 1e-9))
    echo error: the wide-pulse run stopped short of $&tstop s
    quit 1
  end
  let tin = -1
  let tout = -1
  if state eq 0
    meas tran tin when v(clk)=$&half fall=1
    meas tran tout when v(gclk)=$&half fall=1
  else
    meas tran tin when v(clk)=$&half rise=1 td=$&t0
    meas tran tout when v(gclk)=$&half rise=1 td=$&t0
  end
  if (tin lt 0) or (tout lt 0)
    echo error: the wide-pulse run, enabling $&state, gives no GCLK edge
    quit 1
  end
  if state eq 0
    let reference_disabling = tout - tin
  else
    let reference_enabling = tout - tin
  end
  destroy all
  let state = state + 1
end
print reference_disabling reference_enabling
alterparam reference = 0

* BISECTION
* stage 0 runs the passing end, stage 1 the failing end, stage 2 halves the bracket
while stage lt 3
  alterparam width = $&value
  let state = 0
  let passed = 1
  while state lt 2
    alterparam enabling = $&state
    reset
    * the value as simulated, since $& passes six digits
    let value = simulated
    tran 1p $&tstop 0 1p
    if time[length(time) - 1] lt (tstop*(1 - 1e-9))
      echo error: the run at width $&value stopped short of $&tstop s
      quit 1
    end

    * the CLK rise after the pulse, at 50%
    let after = t0 + value + rclk/2
    let tin = -1
    let tout = -1
    let reached = -1
    if state eq 0
      * GCLK falls past 10%, at most 10% slower than after the wide pulse, and stands low from the next CLK rise
      let excursion = -1
      meas tran tin when v(clk)=$&half fall=1
      meas tran tout when v(gclk)=$&half fall=1
      meas tran reached when v(gclk)=$&low fall=1
      meas tran excursion max v(gclk) from=$&after to=$&tstop
      let delay = tout - tin
      let passed = (tin ge 0) and (tout ge 0) and (reached ge 0) and (excursion ge 0) and (excursion le low)
      if passed
        let passed = delay le (1.1*reference_disabling)
      end
    else
      * the next CLK rise gives the full GCLK rise, at most 10% slower than after the wide pulse, and GCLK ends high
      meas tran tin when v(clk)=$&half rise=1 td=$&t0
      meas tran tout when v(gclk)=$&half rise=1 td=$&t0
      meas tran reached when v(gclk)=$&high rise=1 td=$&after
      let last = v(gclk)[length(v(gclk)) - 1]
      let delay = tout - tin
      let passed = (tin ge 0) and (tout ge 0) and (reached ge 0) and (last ge high)
      if passed
        let passed = delay le (1.1*reference_enabling)
      end
    end
    echo width $&value enabling $&state passed $&passed
    destroy all

    * a width that fails the first way needs no second run
    if passed
      let state = state + 1
    else
      let state = 2
    end
  end

  if stage eq 0
    if not passed
      echo error: the passing end $&value fails
      quit 1
    end
    let pass_at = value
    let stage = 1
    let value = fail_at
  else
    if stage eq 1
      if passed
        echo error: the failing end $&value passes
        quit 1
      end
      let fail_at = value
      let stage = 2
    else
      if passed
        let pass_at = value
      else
        let fail_at = value
      end
    end
    if (pass_at - fail_at) gt res
      let value = (pass_at + fail_at)/2
    else
      let stage = 3
    end
  end
end

let boundary = pass_at
print boundary
quit 0
.endc
.end
