.subckt ub_tms_1 ck d rn rn_err m vgnd vnb vpb vpwr q err

* D at the start of the run
rinitial d initial 1g
cinitial initial 0 1p
brising rising 0 v=v(initial) < {high} / 2 ? 1 : 0

* CK after the clear, held high from the top of its rise
breleased released 0 v=1 / (1 + exp(({high} / 2 - v(rn_err)) / 5m))
bcktop 0 cktop i=1m * v(released) / (1 + exp(({high} - 1m - v(ck)) / 0.1m)) * (1 - v(cktop))
ccktop cktop 0 1p
rcktop cktop 0 1t
bckheld ckheld 0 v={high} * v(released) / (1 + exp((0.5 - v(cktop)) / 1m))

* areas in V ns
* XSPICE gates keep their state from one run of the bench's loop to the next, and a comparator
* sees a crossing only at the next time point, as much as 40 ps late on the slow D ramp. The areas
* under D and CK place the D edge against the CK rise instead, since the trapezoidal rule
* integrates the bench's piecewise-linear sources to well under a picosecond.
bdarea 0 darea i=1m * abs(v(d) - v(initial))
cdarea darea 0 1p
rdarea darea 0 1t
bckarea 0 ckarea i=1m * v(released) * max(v(ck), v(ckheld))
cckarea ckarea 0 1p
rckarea ckarea 0 1t

* D edge ahead of the CK rise, times the swing
blead lead 0 v=v(darea) - v(ckarea)
bsetup setup 0 v=v(rising) > 0.5 ? {high} * {setup_rise}e-3 : {high} * {setup_fall}e-3
boffset offset 0 v=v(rising) > 0.5 ? {high} * {offset_rise}e-3 : {high} * {offset_fall}e-3

* outputs
* Q and ERR hold only once D and CK have settled in the second CK high phase, which is where
* the bench reads them.
bright right 0 v=1 / (1 + exp((v(setup) - v(lead)) / 0.1m))
bflag flag 0 v=v(released) / (1 + exp((v(lead) - v(offset)) / 0.1m))
bq q 0 v=v(initial) + ({high} - 2 * v(initial)) * v(right)
berr err 0 v={high} * v(flag)
.ends
