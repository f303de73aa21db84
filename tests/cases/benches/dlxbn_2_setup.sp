* dlxbn_2 D setup_rising (rise_constraint when rising is 1, fall_constraint when 0), second bench with its own bisection
.lib "{models}" {process}
.include "{netlist}"

.param vdd={vdd}
.param load={load}
.param rgate_point={enable_ramp}
.param rfast={fast_enable_ramp}
.param rd={data_ramp}
.param rising={rising}
.param lo={lo}
.param hi={hi}
.param res=0.25p
.temp {temp}

* TIMING
* GATE_N is low from the start, so the latch is open and Q follows D's first level. D moves and
* GATE_N rises, with D's 50% point `setup` ahead of GATE_N's. The transparent reference moves D the
* method's reference margin, 3.00 ns, ahead of a GATE_N rise at the fastest GATE_N slew of the table.
.param ample='3n'
.param reference=0
.param setup=hi
.param margin='reference ? ample : setup'
.param rgate='reference ? rfast : rgate_point'
.param tgate='0.1n + max(rgate/2, rd/2 + margin)'
.param tdata='tgate - margin - rd/2'
.param tlast='max(tgate + rgate/2, tdata + rd)'
* whole picoseconds, so that tran gets the stop time exactly through $&
.param tstop='ceil((tlast + 0.4n + max(rgate, rd) + 40e3*load)/1p)*1p'
.param d0='rising ? 0 : vdd'

.csparam vdd=vdd
.csparam lo=lo
.csparam hi=hi
.csparam res=res
.csparam rising=rising
.csparam tdata=tdata
.csparam tstop=tstop
.csparam simulated=setup

* SOURCES
vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vgate_n gate_n 0 pwl(0 0 'tgate-rgate/2' 0 'tgate+rgate/2' 'vdd')
vd d 0 pwl(0 'd0' 'tdata' 'd0' 'tdata+rd' 'vdd-d0')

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
let reference_delay = -1
let value = hi
let pass_at = hi
let fail_at = lo
let stage = 0
let passed = 0
let from = 0

* REFERENCE: D MOVES THE AMPLE MARGIN AHEAD OF THE GATE_N RISE
alterparam reference = 1
reset
tran 1p $&tstop 0 1p
if time[length(time) - 1] lt (tstop*(1 - 1e-9))
  echo error: the transparent run stopped short of $&tstop s
  quit 1
end
let from = tdata
let tin = -1
let tout = -1
let reached = -1
if rising
  meas tran tin when v(d)=$&half rise=1
  meas tran tout when v(q)=$&half rise=1 td=$&from
  meas tran reached when v(q)=$&high rise=1 td=$&from
else
  meas tran tin when v(d)=$&half fall=1
  meas tran tout when v(q)=$&half fall=1 td=$&from
  meas tran reached when v(q)=$&low fall=1 td=$&from
end
if (tin lt 0) or (tout lt 0) or (reached lt 0)
  echo error: Q never takes the new level in the transparent run
  quit 1
end
let reference_delay = tout - tin
print reference_delay
destroy all
alterparam reference = 0

* BISECTION
* stage 0 runs the passing end, stage 1 the failing end, stage 2 halves the bracket
while stage lt 3
  alterparam setup = $&value
  reset
  * the value as simulated, since $& passes six digits
  let value = simulated
  tran 1p $&tstop 0 1p
  if time[length(time) - 1] lt (tstop*(1 - 1e-9))
    echo error: the run at setup $&value stopped short of $&tstop s
    quit 1
  end

  * Q reaches 90% of the new level, D to Q at most 10% longer than transparent, and Q ends there
  let from = tdata
  let tin = -1
  let tout = -1
  let reached = -1
  let last = v(q)[length(v(q)) - 1]
  if rising
    meas tran tin when v(d)=$&half rise=1
    meas tran tout when v(q)=$&half rise=1 td=$&from
    meas tran reached when v(q)=$&high rise=1 td=$&from
    let passed = (tin ge 0) and (tout ge 0) and (reached ge 0) and (last ge high)
  else
    meas tran tin when v(d)=$&half fall=1
    meas tran tout when v(q)=$&half fall=1 td=$&from
    meas tran reached when v(q)=$&low fall=1 td=$&from
    let passed = (tin ge 0) and (tout ge 0) and (reached ge 0) and (last le low)
  end
  if passed
    let passed = (tout - tin) le (1.1*reference_delay)
  end
  echo setup $&value passed $&passed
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
