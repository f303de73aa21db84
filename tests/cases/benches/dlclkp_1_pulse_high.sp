* dlclkp_1 CLK min_pulse_width rise_constraint (high pulse), second bench with its own bisection
.lib "{models}" {process}
.include "{netlist}"

.param vdd={vdd}
.param load={load}
.param rclk={clock_ramp}
.param lo={lo}
.param hi={hi}
.param res=0.25p
.temp {temp}

* TIMING
* GATE is high throughout, so the latch holds 1. The reference run takes a wide pulse.
.param settle='0.4n + rclk + 40e3*load'
* The wide pulse is the method's reference margin.
.param wide='3n'
.param reference=0
.param width=hi
.param w='reference ? wide : width'
.param t0=0.1n
* whole picoseconds, so that tran gets the stop time exactly through $&
.param tstop='ceil((t0 + w + rclk + settle + 0.2n)/1p)*1p'

* A pulse narrower than its ramp keeps the ramp's slope and is clipped into a triangle whose 50% width
* is still w. The third point lies on the falling edge (at 50% for the triangle), so the four PWL
* times always increase.
.param triangle='w <= rclk ? 1 : 0'
.param tapex='t0 + (triangle ? (rclk + w)/2 : rclk)'
.param vapex='triangle ? vdd*(0.5 + w/(2*rclk)) : vdd'
.param tdown='t0 + (triangle ? w + rclk/2 : w)'
.param vdown='triangle ? vdd/2 : vdd'

.csparam vdd=vdd
.csparam lo=lo
.csparam hi=hi
.csparam res=res
.csparam tstop=tstop
.csparam simulated=width

* SOURCES
vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 't0' 0 'tapex' 'vapex' 'tdown' 'vdown' 't0+w+rclk' 0)
vgate gate 0 'vdd'

* DEVICE UNDER TEST
xdut clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_1
cgclk gclk 0 'load'

.control
* one thread a run, as every ngspice run of the project
set num_threads=1
let half = vdd/2
let reference_delay = -1
let value = hi
let pass_at = hi
let fail_at = lo
let stage = 0
let passed = 0
if lo le 0
  echo error: the failing end $&lo is no pulse
  quit 1
end

* REFERENCE: A WIDE PULSE
alterparam reference = 1
reset
tran 1p $&tstop 0 1p
if time[length(time) - 1] lt (tstop*(1 - 1e-9))
  echo error: the wide-pulse run stopped short of $&tstop s
  quit 1
end
let tin = -1
let tout = -1
meas tran tin when v(clk)=$&half rise=1
meas tran tout when v(gclk)=$&half rise=1
if (tin lt 0) or (tout lt 0)
  echo error: the wide-pulse run gives no GCLK rise
  quit 1
end
let reference_delay = tout - tin
print reference_delay
destroy all
alterparam reference = 0

* BISECTION
* stage 0 runs the passing end, stage 1 the failing end, stage 2 halves the bracket
while stage lt 3
  alterparam width = $&value
  reset
  * the value as simulated, since $& passes six digits
  let value = simulated
  tran 1p $&tstop 0 1p
  if time[length(time) - 1] lt (tstop*(1 - 1e-9))
    echo error: the run at width $&value stopped short of $&tstop s
    quit 1
  end

  * GCLK rises to 90%, at most 10% slower than after the wide pulse, and is low at the end
  let tin = -1
  let tout = -1
  let peak = -1
  meas tran tin when v(clk)=$&half rise=1
  meas tran tout when v(gclk)=$&half rise=1
  meas tran peak max v(gclk)
  let last = v(gclk)[length(v(gclk)) - 1]
  let passed = (tin ge 0) and (tout ge 0) and (peak ge (0.9*vdd)) and (last le (0.1*vdd))
  if passed
    let passed = (tout - tin) le (1.1*reference_delay)
  end
  echo width $&value passed $&passed
  destroy all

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
