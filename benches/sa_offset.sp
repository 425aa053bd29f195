maysram16 sense amplifier input offset

.param dv=0

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* bitlines
* 12 fF each, the column's bitline alone as the column block deck measures it with the
* isolation off (12.1 fF at tt, schematic); the isolation devices and SA nodes, the rest of
* the 20 fF that a read discharges, are the senseamp's own. The split is set at the sources
Vbl bl_src 0 {vdd}
Vblb blb_src 0 {vdd-dv}
Rbl bl_src bl 2k
Rblb blb_src blb 2k
Cbl bl 0 12f
Cblb blb 0 12f

* controls through kit buffers
* precharge ends at 1 ns, isolation opens until 3 ns, the tail fires 0.1 ns after it closes
Vpre pre_src 0 pwl(0 0 1n 0 1.05n {vdd})
Viso iso_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
Vsaen saen_src 0 pwl(0 0 3.1n 0 3.15n {vdd})
Xbpre pre_src 0 0 vbench vbench pre_b sky130_fd_sc_hd__buf_2
Xbiso iso_src 0 0 vbench vbench iso_b sky130_fd_sc_hd__buf_2
Xbsaen saen_src 0 0 vbench vbench saen sky130_fd_sc_hd__buf_2

* sense amplifier with its output-latch load
XSA bl blb iso_b saen pre_b out outb vdd 0 senseamp
Xlout out 0 0 vdd vdd set sky130_fd_sc_hd__inv_1
Xloutb outb 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

.ic v(out)={vdd}
.ic v(outb)={vdd}

.control
set num_threads=1
save v(out) v(outb)

* bracket the offset
* 400 mV each way, so that even a badly mismatched pair gives a figure
* state lives in shell variables, because each tran opens a new plot
alterparam dv = 0.4
reset
tran 10p 5n
let difference = v(out) - v(outb)
meas tran decision find difference at=4.5n
set decision_high = "$&decision"
alterparam dv = -0.4
reset
tran 10p 5n
let difference = v(out) - v(outb)
meas tran decision find difference at=4.5n
set decision_low = "$&decision"
set low = -0.4
set high = 0.4

* bisect the split, BL above BLB is positive
if ($decision_high gt 0) and ($decision_low lt 0)
  repeat 16
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam dv = $middle
    reset
    tran 10p 5n
    let difference = v(out) - v(outb)
    meas tran decision find difference at=4.5n
    if decision gt 0
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset_mv = ($low + $high)/2*1000
  echo "offset_mv = $&offset_mv"
else
  echo "offset outside 400 mV, no figure"
end
.endc
.end
