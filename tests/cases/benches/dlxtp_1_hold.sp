* dlxtp_1 D hold_falling (rise_constraint when rising is 1, fall_constraint when 0), second bench with its own bisection
.lib "{models}" {process}
.include "{netlist}"

.param vdd={vdd}
.param load={load}
.param rgate={enable_ramp}
.param rd={data_ramp}
.param rising={rising}
.param lo={lo}
.param hi={hi}
.param res=0.25p
.temp {temp}

* TIMING
* GATE is high from the start, so Q takes D's first level, and the latch holds it from the GATE fall.
* D moves with its 50% point `hold` after GATE's (before it where hold is negative).
.param hold=hi
.param tgate='0.1n + max(rgate/2, rd/2 - hold)'
.param tdata='tgate + hold - rd/2'
.param tlast='max(tgate + rgate/2, tdata + rd)'
* whole picoseconds, so that tran gets the stop time exactly through $&
.param tstop='ceil((tlast + 0.4n + max(rgate, rd) + 40e3*load)/1p)*1p'
.param d0='rising ? 0 : vdd'

.csparam vdd=vdd
.csparam lo=lo
.csparam hi=hi
.csparam res=res
.csparam rising=rising
.csparam tstop=tstop
.csparam simulated=hold

* SOURCES
vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
vgate gate 0 pwl(0 'vdd' 'tgate-rgate/2' 'vdd' 'tgate+rgate/2' 0)
vd d 0 pwl(0 'd0' 'tdata' 'd0' 'tdata+rd' 'vdd-d0')

* DEVICE UNDER TEST
xdut d gate vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dlxtp_1
cq q 0 'load'

.control
* one thread a run, as every ngspice run of the project
set num_threads=1
let value = hi
let pass_at = hi
let fail_at = lo
let stage = 0
let passed = 0

* BISECTION
* stage 0 runs the passing end, stage 1 the failing end, stage 2 halves the bracket
while stage lt 3
  alterparam hold = $&value
  reset
  * the value as simulated, since $& passes six digits
  let value = simulated
  tran 1p $&tstop 0 1p
  if time[length(time) - 1] lt (tstop*(1 - 1e-9))
    echo error: the run at hold $&value stopped short of $&tstop s
    quit 1
  end

  * Q keeps the captured level over the whole run: within 10% of swing of D's first level
  let peak = -1
  let trough = -1
  meas tran peak max v(q)
  meas tran trough min v(q)
  if rising
    let passed = (peak ge 0) and (peak le (0.1*vdd))
  else
    let passed = (trough ge 0) and (trough ge (0.9*vdd))
  end
  echo hold $&value passed $&passed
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
