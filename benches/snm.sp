maysram16 bitcell butterflies

* the DC sweeps use ngspice's own sparse solver: under KLU, which the configuration sets for
* the long transients, gmin and source stepping failed at the read points and ngspice fell
* back to a transient operating point
.option sparse

Vdd vdd 0 {vdd}

* wordline and bitlines
* control sources run 0 or 1 and the E sources scale them by {vdd}, so alter only ever sets 0 or 1
Vcwl  cwl  0 0
Vcbl  cbl  0 1
Vcblb cblb 0 1
Ewl  wl  0 cwl  0 {vdd}
Ebl  bl  0 cbl  0 {vdd}
Eblb blb 0 cblb 0 {vdd}

Xc wl bl blb vdd 0 bitcell

* loop breaking
* a storage node is forced through 1 Ohm (under 0.2 mV at the cell's drive) while the other
* force sits behind 1 GOhm (2 nA). Both halves of a butterfly come from one instance, so they
* share one mismatch draw
Vs  s   0 0
Efq  fq  0 s 0 {vdd}
Efqb fqb 0 s 0 {vdd}
Rq  fq  xc.q  1
Rqb fqb xc.qb 1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* hold, WL low
* each file holds v-sweep, v(xc.q), v(xc.qb); _q has Q forced, _qb has QB forced
alter vcwl dc = 0
alter vcbl dc = 1
alter vcblb dc = 1
alter rq = 1
alter rqb = 1e9
dc vs 0 1 0.001
wrdata snm_hold_q.dat v(xc.q) v(xc.qb)
alter rq = 1e9
alter rqb = 1
dc vs 0 1 0.001
wrdata snm_hold_qb.dat v(xc.q) v(xc.qb)

* read, WL high, bitlines high
alter vcwl dc = 1
alter rq = 1
alter rqb = 1e9
dc vs 0 1 0.001
wrdata snm_read_q.dat v(xc.q) v(xc.qb)
alter rq = 1e9
alter rqb = 1
dc vs 0 1 0.001
wrdata snm_read_qb.dat v(xc.q) v(xc.qb)

* write a 0 into Q, BL low
alter vcbl dc = 0
alter rq = 1
alter rqb = 1e9
dc vs 0 1 0.001
wrdata snm_write_q.dat v(xc.q) v(xc.qb)
alter rq = 1e9
alter rqb = 1
dc vs 0 1 0.001
wrdata snm_write_qb.dat v(xc.q) v(xc.qb)
.endc

.end
