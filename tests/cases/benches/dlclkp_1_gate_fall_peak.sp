* dlclkp_1 GATE setup on the disabling edge, second bench: GCLK's peak with GATE falling {setup} before CLK rises
.lib "{models}" {process}
.include "{netlist}"

.param vdd={vdd}
.param rclk={clock_ramp}
.param rgate={gate_ramp}
.param setup={setup}
.param tclk=1.5n
.param tfall=3n
.temp {temp}

* SOURCES
* GATE starts high, so the latch holds 1 until it closes on the CLK rise.
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 'tclk-rclk/2' 0 'tclk+rclk/2' {vdd} 'tfall' {vdd} 'tfall+rclk' 0)
vgate gate 0 pwl(0 {vdd} 'tclk-setup-rgate/2' {vdd} 'tclk-setup+rgate/2' 0)

* DEVICE UNDER TEST
xdut clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_1
cgclk gclk 0 {load}

.tran 1p 4.5n 0 1p
.meas tran peak max v(gclk)
.end
