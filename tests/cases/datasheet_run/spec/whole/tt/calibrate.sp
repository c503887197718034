* situtune whole circuit, calibration
vclks clks 0 pulse(0 {vdd} 100n 1n 2n 24n 50n)
rclk clks clkr 50
xclkbuf clkr vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
.tran 1n 56.4u
.end
