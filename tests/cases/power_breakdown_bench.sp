power breakdown test bench, a decoder and two columns
.include cells.spice

* supplies and clock
Vdd vdd 0 1.8
Vclk clk 0 pulse(0 1.8 1n 50p 50p 0.95n 2n)
Rclk clk 0 10k

* control lines from ideal sources
Vpre pre_bc 0 pulse(1.8 0 2n 50p 50p 3n 8n)
Vwlen wlenc 0 pulse(1.8 0 2.5n 50p 50p 2n 8n)
Vriso riso_bc 0 pulse(1.8 0 2.5n 50p 50p 2.5n 8n)
Vwen wenc 0 pulse(1.8 0 6n 50p 50p 1.5n 16n)
Vpa pac0 0 pulse(0 1.8 2n 50p 50p 8n 16n)
Vd0 dc0 0 pulse(0 1.8 1n 50p 50p 8n 16n)
Vd1 dc1 0 pulse(1.8 0 1n 50p 50p 8n 16n)

* macro
XDEC pre_bc wlenc riso_bc wenc pac0 dc0 dc1 pre_b riso_b wen d0 d1 wl0 wl1 dwl vdd 0 decoder
XCOL0 wl0 wl1 dwl dwl pre_b riso_b wen d0 q0 vdd 0 column
XCOL1 wl0 wl1 dwl dwl pre_b riso_b wen d1 q1 vdd 0 column
Cq0 q0 0 5f
Cq1 q1 0 5f

.control
save v(vdd) i(vdd) v(q0) v(q1)
tran 10p 20n
meas tran vsupply find v(vdd) at=1n
meas tran energy integ i(vdd) from=2.000n to=18.000n
let power_uw = -energy*vsupply/1.600e-08*1e6
echo "power_uw = $&power_uw"
.endc
.end
