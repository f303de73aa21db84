* dlxbn_2 GATE_N min_pulse_width fall_constraint (low pulse), second bench with its own bisection
.lib "{models}" {process}
.include "{netlist}"

.param vdd={vdd}
.param load={load}
.param rgate={pulse_ramp}
.param rfast={fast_data_ramp}
.param lo={lo}
.param hi={hi}
.param res=0.25p
.temp {temp}

* TIMING
* GATE_N is low from the start, so Q takes D's first level. GATE_N rises, D moves to the other
* level while the latch is closed, and GATE_N opens for one low pulse. A width passes when it passes
* with D rising and with D falling, so the boundary is the larger of the two widths. The closing edge
* and D take the fastest D edge of the table.
.param settle='0.4n + rgate + 40e3*load'
* The wide pulse is the method's reference margin.
.param wide='3n'
.param rising=1
.param reference=0
.param width=hi
.param w='reference ? wide : width'
.param tclose=0.1n
.param tdata='tclose + rfast + 0.2n'
.param t0='tdata + rfast + 0.4n + rfast + 40e3*load'
.param d0='rising ? 0 : vdd'
* whole picoseconds, so that tran gets the stop time exactly through $&
.param tstop='ceil((t0 + w + rgate + settle)/1p)*1p'

* A pulse narrower than its ramp keeps the ramp's slope and is clipped into a triangle whose 50% width
* is still w. The third point lies on the rising edge (at 50% for the triangle), so the PWL times
* always increase.
.param triangle='w <= rgate ? 1 : 0'
.param tapex='t0 + (triangle ? (rgate + w)/2 : rgate)'
.param vapex='triangle ? vdd*(0.5 - w/(2*rgate)) : 0'
.param tup='t0 + (triangle ? w + rgate/2 : w)'
.param vup='triangle ? vdd/2 : 0'

.csparam vdd=vdd
.csparam lo=lo
.csparam hi=hi
.csparam res=res
.csparam t0=t0
.csparam tstop=tstop
.csparam simulated=width

* SOURCES
vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vgate_n gate_n 0 pwl(0 0 'tclose' 0 'tclose+rfast' 'vdd' 't0' 'vdd' 'tapex' 'vapex' 'tup' 'vup' 't0+w+rgate' 'vdd')
vd d 0 pwl(0 'd0' 'tdata' 'd0' 'tdata+rfast' 'vdd-d0')

* DEVICE UNDER TEST
xdut d gate_n vgnd vgnd vpwr vpwr q q_n sky130_fd_sc_hd__dlxbn_2
cq q 0 'load'
cqn q_n 0 'load'

.control
* one thread a run, as every ngspice run of the project
set num_threads=1
let half = vdd/2
let high = 0.9*vdd
let low = 0.1*vdd
let reference_rise = -1
let reference_fall = -1
let reference_delay = -1
let value = hi
let pass_at = hi
let fail_at = lo
let stage = 0
let passed = 0
let state = 0
let delay = -1
let rises = 1
if lo le 0
  echo error: the failing end $&lo is no pulse
  quit 1
end

* REFERENCES: A WIDE PULSE, D RISING AND D FALLING
* GATE_N 50% on the pulse's fall to Q 50%
alterparam reference = 1
let state = 0
while state lt 2
  let rises = 1 - state
  alterparam rising = $&rises
  reset
  tran 1p $&tstop 0 1p
  if time[length(time) - 1] lt (tstop*(1 - 1e-9))
    echo error: the wide-pulse run stopped short of $&tstop s
    quit 1
  end
  let tin = -1
  let tout = -1
  meas tran tin when v(gate_n)=$&half fall=1 td=$&t0
  if state eq 0
    meas tran tout when v(q)=$&half rise=1 td=$&t0
  else
    meas tran tout when v(q)=$&half fall=1 td=$&t0
  end
  if (tin lt 0) or (tout lt 0)
    echo error: the wide-pulse run, state $&state, gives no Q edge
    quit 1
  end
  if state eq 0
    let reference_rise = tout - tin
  else
    let reference_fall = tout - tin
  end
  destroy all
  let state = state + 1
end
print reference_rise reference_fall
alterparam reference = 0

* BISECTION
* stage 0 runs the passing end, stage 1 the failing end, stage 2 halves the bracket
while stage lt 3
  alterparam width = $&value
  let state = 0
  let passed = 1
  while state lt 2
    let rises = 1 - state
    alterparam rising = $&rises
    reset
    * the value as simulated, since $& passes six digits
    let value = simulated
    tran 1p $&tstop 0 1p
    if time[length(time) - 1] lt (tstop*(1 - 1e-9))
      echo error: the run at width $&value stopped short of $&tstop s
      quit 1
    end

    * Q reaches 90% of the new level, at most 10% slower than after the wide pulse, and ends there
    let tin = -1
    let tout = -1
    let reached = -1
    let last = v(q)[length(v(q)) - 1]
    meas tran tin when v(gate_n)=$&half fall=1 td=$&t0
    if state eq 0
      meas tran tout when v(q)=$&half rise=1 td=$&t0
      meas tran reached when v(q)=$&high rise=1 td=$&t0
      let reference_delay = reference_rise
      let passed = (tin ge 0) and (tout ge 0) and (reached ge 0) and (last ge high)
    else
      meas tran tout when v(q)=$&half fall=1 td=$&t0
      meas tran reached when v(q)=$&low fall=1 td=$&t0
      let reference_delay = reference_fall
      let passed = (tin ge 0) and (tout ge 0) and (reached ge 0) and (last le low)
    end
    let delay = tout - tin
    if passed
      let passed = delay le (1.1*reference_delay)
    end
    echo width $&value state $&state passed $&passed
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
