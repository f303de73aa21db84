* dlclkp_1 GATE setup on the enabling edge, second bench: CLK to GCLK with GATE rising {setup} before CLK, or held high from the start when held is 1
.lib "{models}" {process}
.include "{netlist}"

.param vdd={vdd}
.param rclk={clock_ramp}
.param rgate={gate_ramp}
.param setup={setup}
.param held={held}
.param tclk=1.5n
.param tfall=3n
.temp {temp}

* SOURCES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 'tclk-rclk/2' 0 'tclk+rclk/2' {vdd} 'tfall' {vdd} 'tfall+rclk' 0)
vgate gate 0 pwl(0 'held*vdd' 'tclk-setup-rgate/2' 'held*vdd' 'tclk-setup+rgate/2' {vdd})

* DEVICE UNDER TEST
xdut clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_1
cgclk gclk 0 {load}

.tran 1p 4.5n 0 1p
.meas tran delay trig v(clk) val='vdd/2' rise=1 targ v(gclk) val='vdd/2' rise=1
.meas tran peak max v(gclk) from='tclk' to='tfall'
* node between the series nMOS of the NAND ahead of GCLK's inverter, just before CLK rises
.meas tran stack find v(xdut.a_1042_47#) at='tclk-rclk'
.end
