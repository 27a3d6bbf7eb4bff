* pl_pgen_1 pulse on a loaded phase line against the least write pulse of pl_lat_1 and pl_lat_2
.param search=0
.param edge_ps=100 width0_ps=256 width1_ps=256 double0_ps=256 double1_ps=256
.param start=0.2n

vdd VDD 0 {vdd}
vss VSS 0 0

.if (search == 0)

* LINE
* CLK comes from an ideal source with 60 ps full-swing edges (36 ps from 20 to 80 %), the
* slew of a phase-generator input, because the bench gets no kit cells to shape it with.
vclk CLK 0 pwl(0 0 0.5n 0 0.56n {vdd} 2n {vdd} 2.06n 0)
xgen CLK P VDD VSS pl_pgen_1

* 250 um of Metal2 as a pi model, 33 P inputs (11 tplat_1) at the far end
cnear P 0 21f
rline P far 129
cfar far 0 21f
vdata data 0 0
xload1 data far q1 VDD VSS pl_lat_1
xload2 data far q2 VDD VSS pl_lat_1
xload3 data far q3 VDD VSS pl_lat_1
xload4 data far q4 VDD VSS pl_lat_1
xload5 data far q5 VDD VSS pl_lat_1
xload6 data far q6 VDD VSS pl_lat_1
xload7 data far q7 VDD VSS pl_lat_1
xload8 data far q8 VDD VSS pl_lat_1
xload9 data far q9 VDD VSS pl_lat_1
xload10 data far q10 VDD VSS pl_lat_1
xload11 data far q11 VDD VSS pl_lat_1
xload12 data far q12 VDD VSS pl_lat_1
xload13 data far q13 VDD VSS pl_lat_1
xload14 data far q14 VDD VSS pl_lat_1
xload15 data far q15 VDD VSS pl_lat_1
xload16 data far q16 VDD VSS pl_lat_1
xload17 data far q17 VDD VSS pl_lat_1
xload18 data far q18 VDD VSS pl_lat_1
xload19 data far q19 VDD VSS pl_lat_1
xload20 data far q20 VDD VSS pl_lat_1
xload21 data far q21 VDD VSS pl_lat_1
xload22 data far q22 VDD VSS pl_lat_1
xload23 data far q23 VDD VSS pl_lat_1
xload24 data far q24 VDD VSS pl_lat_1
xload25 data far q25 VDD VSS pl_lat_1
xload26 data far q26 VDD VSS pl_lat_1
xload27 data far q27 VDD VSS pl_lat_1
xload28 data far q28 VDD VSS pl_lat_1
xload29 data far q29 VDD VSS pl_lat_1
xload30 data far q30 VDD VSS pl_lat_1
xload31 data far q31 VDD VSS pl_lat_1
xload32 data far q32 VDD VSS pl_lat_1
xload33 data far q33 VDD VSS pl_lat_1

.else

* WRITE
* Of each latch, one copy writes 0 and one writes 1, each against the opposite stored value.
* P takes the slower far-end edge (20 to 80 %) stretched to a full-swing ramp, and a pulse
* shorter than that ramp keeps its slope and peaks below vdd. pl_lat_2 has the P load of
* pl_lat_1, so the same line can carry both, but its store node carries twice the output gate.
.param edge={edge_ps*1e-12}
.param top0={min(1, 0.5 + width0_ps/(2*edge_ps))}
.param top1={min(1, 0.5 + width1_ps/(2*edge_ps))}
.param top2={min(1, 0.5 + double0_ps/(2*edge_ps))}
.param top3={min(1, 0.5 + double1_ps/(2*edge_ps))}
vp0 p0 0 pwl(0 0 {start} 0 {start + top0*edge} {top0*vdd}
+ {start + max(top0*edge + 1e-15, width0_ps*1e-12 + (1 - top0)*edge)} {top0*vdd}
+ {start + width0_ps*1e-12 + edge} 0)
vp1 p1 0 pwl(0 0 {start} 0 {start + top1*edge} {top1*vdd}
+ {start + max(top1*edge + 1e-15, width1_ps*1e-12 + (1 - top1)*edge)} {top1*vdd}
+ {start + width1_ps*1e-12 + edge} 0)
vp2 p2 0 pwl(0 0 {start} 0 {start + top2*edge} {top2*vdd}
+ {start + max(top2*edge + 1e-15, double0_ps*1e-12 + (1 - top2)*edge)} {top2*vdd}
+ {start + double0_ps*1e-12 + edge} 0)
vp3 p3 0 pwl(0 0 {start} 0 {start + top3*edge} {top3*vdd}
+ {start + max(top3*edge + 1e-15, double1_ps*1e-12 + (1 - top3)*edge)} {top3*vdd}
+ {start + double1_ps*1e-12 + edge} 0)
vd0 d0 0 0
vd1 d1 0 {vdd}
xwrite0 d0 p0 q0 VDD VSS pl_lat_1
xwrite1 d1 p1 q1 VDD VSS pl_lat_1
xdouble0 d0 p2 q2 VDD VSS pl_lat_2
xdouble1 d1 p3 q3 VDD VSS pl_lat_2
cq0 q0 0 4f
cq1 q1 0 4f
cq2 q2 0 4f
cq3 q3 0 4f
.ic v(xwrite0.store)=0 v(xwrite1.store)={vdd} v(xdouble0.store)=0 v(xdouble1.store)={vdd}

.endif

.control
set num_threads=1

* LINE RUN
* Every name printed as "name = number" is a figure, so the measures go to /dev/null. The
* control language reads < and > as redirection, so comparisons use lt and gt.
tran 5p 3.5n
let supply = v(vdd)[0]
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
meas tran width trig v(far) val=$&half rise=1 targ v(far) val=$&half fall=1 > /dev/null
meas tran delay trig v(clk) val=$&half rise=1 targ v(far) val=$&half rise=1 > /dev/null
meas tran rise trig v(far) val=$&low rise=1 targ v(far) val=$&high rise=1 > /dev/null
meas tran fall trig v(far) val=$&high fall=1 targ v(far) val=$&low fall=1 > /dev/null
meas tran second max v(far) from=2n to=3.5n > /dev/null
let edge = 1e12*(rise gt fall ? rise : fall)/0.6
set edge_ps = $&edge
set supply = $&supply
let width_ps = width*1e12
let delay_ps = delay*1e12
let second_share = second/supply
set width_ps = $&width_ps
set delay_ps = $&delay_ps
set second_share = $&second_share

* WRITE SEARCH
* The four writes are bisected together from 0 to 512 ps, so 8 runs leave 2 ps. Vectors die
* with their plot at the next run, so the search keeps its state in variables. A width counts
* only if both a write and a failed write were seen, because the ends of the range are never run.
alterparam search=1
alterparam edge_ps=$edge_ps
set fail0 = 0
set pass0 = 512
set fail1 = 0
set pass1 = 512
set fail2 = 0
set pass2 = 512
set fail3 = 0
set pass3 = 512
repeat 8
  let try0 = ($fail0 + $pass0)/2
  let try1 = ($fail1 + $pass1)/2
  let try2 = ($fail2 + $pass2)/2
  let try3 = ($fail3 + $pass3)/2
  set try0 = $&try0
  set try1 = $&try1
  set try2 = $&try2
  set try3 = $&try3
  alterparam width0_ps=$try0
  alterparam width1_ps=$try1
  alterparam double0_ps=$try2
  alterparam double1_ps=$try3
  reset
  tran 5p 3n
  if v(q0)[length(time) - 1] lt 0.1*$supply
    set pass0 = $try0
    set wrote0
  else
    set fail0 = $try0
    set kept0
  end
  if v(q1)[length(time) - 1] gt 0.9*$supply
    set pass1 = $try1
    set wrote1
  else
    set fail1 = $try1
    set kept1
  end
  if v(q2)[length(time) - 1] lt 0.1*$supply
    set pass2 = $try2
    set wrote2
  else
    set fail2 = $try2
    set kept2
  end
  if v(q3)[length(time) - 1] gt 0.9*$supply
    set pass3 = $try3
    set wrote3
  else
    set fail3 = $try3
    set kept3
  end
end
echo far-end edge $edge_ps ps full swing
echo pl_lat_1 write 0 passes at $pass0 ps and fails at $fail0 ps
echo pl_lat_1 write 1 passes at $pass1 ps and fails at $fail1 ps
echo pl_lat_2 write 0 passes at $pass2 ps and fails at $fail2 ps
echo pl_lat_2 write 1 passes at $pass3 ps and fails at $fail3 ps

* FIGURES
echo width_ps = $width_ps
echo delay_ps = $delay_ps
echo second_share = $second_share
if $?wrote0 & $?kept0 & $?wrote1 & $?kept1
  let least_ps = $pass0 gt $pass1 ? $pass0 : $pass1
  let margin_ps = $width_ps - least_ps
  set least_ps = $&least_ps
  set margin_ps = $&margin_ps
  echo least_ps = $least_ps
  echo margin_ps = $margin_ps
else
  echo the write search did not find both a passing and a failing width for each value of pl_lat_1
end
if $?wrote2 & $?kept2 & $?wrote3 & $?kept3
  let least_double_ps = $pass2 gt $pass3 ? $pass2 : $pass3
  let margin_double_ps = $width_ps - least_double_ps
  set least_double_ps = $&least_double_ps
  set margin_double_ps = $&margin_double_ps
  echo least_double_ps = $least_double_ps
  echo margin_double_ps = $margin_double_ps
else
  echo the write search did not find both a passing and a failing width for each value of pl_lat_2
end
.endc

.end
