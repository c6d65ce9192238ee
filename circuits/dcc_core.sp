.subckt dcc_core ck t0 t0b t1 t1b pulse v f0 f0b f1 f1b f2 f2b r2 h hb oen set rst out vdd vss
* drawn timing core, cut after mux2 and its replica so that both lines start at matched points
xos ck t0 t0b t1 t1b pulse vdd vss dcc_oneshot

* fine line, full steps switched, half step off
xf1 v f0 f0b vss vdd t0 t0b t1 t1b n1 vdd vss dcc_fine
xf2 n1 f1 f1b vss vdd t0 t0b t1 t1b n2 vdd vss dcc_fine
xf3 n2 f2 f2b vss vdd t0 t0b t1 t1b rst vdd vss dcc_fine

* matching line, full steps off, the half step on its first cell
xm1 r2 vss vdd h hb t0 t0b t1 t1b m1 vdd vss dcc_fine
xm2 m1 vss vdd vss vdd t0 t0b t1 t1b m2 vdd vss dcc_fine
xm3 m2 vss vdd vss vdd t0 t0b t1 t1b set vdd vss dcc_fine

xout oen set rst out vdd vss dcc_outff
.ends
