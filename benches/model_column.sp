maysram16 column block for the model, charge, coupling and read current over the swing

.include ../cells/bitcell.sp
.include ../cells/senseamp.sp
.include ../cells/column.sp

.param riso=0
.param row=0

* supplies and controls
* precharge off, SAEN held low through DWL and DWLE, no write; riso turns the isolation
* off for the bitline alone, row turns row 15 on for the read current
Vdd vdd 0 {vdd}
Vpre pre_b 0 {vdd}
Vdwl dwl 0 0
Vwen wen 0 0
Vd d 0 0
Vriso riso_b 0 {riso*vdd}
Vwl15 wl15 0 {row*vdd}

* every cell holds a 0 on the BL side
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd}
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
.ic v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd}
.ic v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd}
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd}
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

* bitline source
* one ramp from VDD down to 0.2 VDD in 0.2 ns, near the read's own rate, so the SA node
* lags behind the isolation device as in a read; 50 ohm keeps the drop under the ramp's
* current near 10 mV
Vbl blsrc 0 pwl(0 {vdd} 1n {vdd} 1.2n {0.2*vdd} 2n {0.2*vdd})
Rbl blsrc xcol.bl 50

* BLB holder
* a kit PMOS holds BLB at VDD through the operating point and lets it float from 0.4 ns,
* so the ramp shows how far BLB follows BL through their coupling and the SA's gates
Vhold hold_b 0 pwl(0 0 0.4n 0 0.45n {vdd})
Xhold xcol.blb hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ dwl dwl pre_b riso_b wen d q vdd 0 column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcol.bl) i(vbl) v(xcol.blb)

* isolation on, every row off; each run starts from its own operating point, so the SA
* tail node sits where a read finds it
tran 5p 1.25n 0 5p
* leakage before the holder lets BLB go
meas tran bitline_idle avg i(vbl) from=0.1n to=0.35n
let leak_ua = -bitline_idle*1e6
echo "leak_ua = $&leak_ua"
wrdata model_column_isolation_on.dat v(xcol.bl) i(vbl) v(xcol.blb)

* isolation off, the bitline alone
alterparam riso = 1
reset
tran 5p 1.25n 0 5p
wrdata model_column_bitline_alone.dat v(xcol.bl) i(vbl) v(xcol.blb)

* isolation on, row 15 reading its 0
alterparam riso = 0
alterparam row = 1
reset
tran 5p 1.25n 0 5p
wrdata model_column_row_on.dat v(xcol.bl) i(vbl) v(xcol.blb)
.endc
.end
